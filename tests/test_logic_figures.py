"""Readers of the logic bench's start-up runs and of the reset test"""

import pytest

from rtl.bench.run_logic import judge_startup, parse_startup
from rtl.bench.run_reset import parse_reset

GOOD_STARTUP = ("startup: initial trim=220 gsel=3 done=1 hold=0\n"
                "startup: ready_clock=12 done_clock=414 searches=4 "
                "search_clocks=51,51,51,51, search_steps=3,2,1,0, done_early=0\n"
                "- startup_tb.sv:56: Verilog $finish\n")


def test_startup_known_answer():
    result = parse_startup(GOOD_STARTUP)
    assert result["done_clock"] - result["ready_clock"] == 402
    assert result["search_steps"] == [3, 2, 1, 0]
    assert judge_startup(result) == []


def test_startup_early_done_is_a_miss():
    text = GOOD_STARTUP.replace("searches=4", "searches=2").replace("done_early=0", "done_early=1")
    assert judge_startup(parse_startup(text))


def test_startup_short_search_is_a_miss():
    text = GOOD_STARTUP.replace("search_clocks=51,51,51,51,", "search_clocks=51,50,51,51,")
    assert judge_startup(parse_startup(text))


@pytest.mark.parametrize("text", [
    "",
    GOOD_STARTUP.replace("done_clock=414", "done_clock=4x4"),
    GOOD_STARTUP + GOOD_STARTUP,
])
def test_startup_garbled_fails(text):
    with pytest.raises(ValueError):
        parse_startup(text)


GOOD_RESET = ("reset: en low at power-up, no clock: unknown=0 of 9\n"
              "reset: ready low during a search, three clocks: unknown=2 of 9 trim done\n"
              "reset: checks=2 unknown_outputs=2\n"
              "reset_tb.sv:113: $finish called at 7276000 (1ps)\n")


def test_reset_known_answer():
    checks, unknown = parse_reset(GOOD_RESET)
    assert unknown == 2
    assert checks[1] == ("ready low during a search, three clocks", 2, ["trim", "done"])


@pytest.mark.parametrize("text", [
    "",
    GOOD_RESET.replace("reset: checks=2 unknown_outputs=2\n", ""),
    GOOD_RESET.replace("unknown_outputs=2", "unknown_outputs=0"),
    GOOD_RESET.replace("unknown=2 of 9 trim done", "unknown=2 of 9 trim"),
    GOOD_RESET.replace("unknown=0 of 9", "unknown=? of 9"),
])
def test_reset_garbled_fails(text):
    with pytest.raises(ValueError):
        parse_reset(text)
