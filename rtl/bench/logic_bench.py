"""Logic bench around the model"""

import json
import os
import sys
import tomllib
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge
from cocotb.types import Logic

# the project's root holds the model package
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from model import calibration as cal  # noqa: E402

# each case: one offset a step, a whole calibration answered by the model at
# each strobe, then all twelve step changes of the pins; misses go by case to
# the file named by LOGIC_RESULTS
PERIOD_NS = 50
CASES = int(os.environ.get("LOGIC_CASES", "300"))
COMPARATOR_OFFSET_MAX = 12.0     # I_u, 6 LSB: the sense and comparator budget
COMPARATOR_NOISE = 0.2           # I_u rms, 0.1 LSB
SEARCH_CLOCKS = 51
SEARCH_LIMIT = 64                # the specification's limit for one search
CALIBRATION_CLOCKS = 402         # 400 after the release, 2 release clocks
STROBES = 14
SELECT_CLOCKS = 8                # wait for gsel after a pin change
EDGES = Path(__file__).resolve().parents[2] / "tests" / "cases" / "logic_edges.toml"

# every ordered pair of steps once, as one walk from each start
WALK = {3: [2, 1, 0, 3, 1, 3, 0, 2, 0, 1, 2, 3]}


def walk_from(start):
    """Twelve step changes, each ordered pair once, starting at start."""
    path = WALK[3]
    loop = [3] + path[:-1]
    i = loop.index(start)
    order = loop[i:] + loop[:i]
    return order[1:] + [start]


class Case:
    """One calibration, its expected codes and its misses."""

    def __init__(self, name, plant, start_step, reset_pin):
        self.name = name
        self.plant = plant
        self.start_step = start_step
        self.reset_pin = reset_pin
        self.misses = {}

    def miss(self, check, text):
        self.misses.setdefault(check, text)


def read(signal):
    """Integer value of a signal, or None when it holds X or Z."""
    value = signal.value
    if not value.is_resolvable:
        return None
    return int(value) if isinstance(value, Logic) else value.to_unsigned()


def sample(dut):
    names = ["trim", "gsel", "half", "hold", "swap", "eq", "strobe", "connect", "done"]
    return {name: read(getattr(dut, name)) for name in names}


def load_edges():
    """Hand-written cases at the ends of the reach, tests/cases."""
    with open(EDGES, "rb") as f:
        table = tomllib.load(f)
    cases = []
    for row in table["case"]:
        comparator = cal.Comparator(row["comparator_offset"], COMPARATOR_NOISE, row["seed"])
        plant = cal.Plant(row["offsets"], comparator)
        cases.append((row["name"], plant, row["start_step"]))
    return cases


async def reset(dut, case, rng):
    """Take EN or READY low for a few clocks, then release."""
    await FallingEdge(dut.clk)
    getattr(dut, case.reset_pin).value = 0
    dut.g.value = case.start_step
    for _ in range(3):
        await FallingEdge(dut.clk)
        dut.cmp.value = int(rng.integers(2))
    getattr(dut, case.reset_pin).value = 1


async def calibrate(dut, case, rng):
    """Run one calibration to done; return the codes stored for each step."""
    plant = case.plant
    searches = []            # per search: step, clocks, strobes, c1, c2
    search = None
    half_before = 0
    clocks = 0
    while True:
        await FallingEdge(dut.clk)
        clocks += 1
        s = sample(dut)
        if any(v is None for v in s.values()):
            case.miss("unknown", f"clock {clocks}: an output is X or Z")
            return None
        if s["done"]:
            break
        if clocks > CALIBRATION_CLOCKS + 20:
            case.miss("no_done", f"done low {clocks} clocks after the release")
            return None

        # track each search from half rising to half falling
        if s["half"] and not half_before:
            search = {"step": s["gsel"], "clocks": 0, "strobes": 0, "codes": [], "code": None}
        if s["half"]:
            search["clocks"] += 1
            if s["gsel"] != search["step"]:
                case.miss("gsel_moves", f"search {len(searches)}: gsel moved during the search")
        if not s["half"] and half_before:
            searches.append(search)
            search = None
        half_before = s["half"]

        # gap between searches
        if 0 < len(searches) < 4 and search is None:
            if not (s["hold"] and s["connect"] and s["trim"] == cal.MID_SCALE and not s["swap"]):
                case.miss("gap", f"clock {clocks}: hold, connect, trim or swap wrong between searches")

        # answer each strobe from the model; drive junk otherwise
        if s["strobe"] and search is not None:
            cmp = plant.strobe(s["trim"], s["half"], s["swap"], s["gsel"])
            dut.cmp.value = cmp
            search["strobes"] += 1
            trial = s["trim"] // 2
            bit = 6 - (search["strobes"] - 1) % 7
            keep = (not cmp) if s["swap"] else cmp
            code = trial if keep else trial & ~(1 << bit)
            if search["strobes"] % 7 == 0:
                search["codes"].append(code)
        else:
            dut.cmp.value = int(rng.integers(2))

    # done: the whole calibration and each search
    if clocks != CALIBRATION_CLOCKS:
        case.miss("calibration_clocks", f"done after {clocks} clocks, not {CALIBRATION_CLOCKS}")
    if search is not None:
        case.miss("done_early", "done rose during a search")
    steps = [x["step"] for x in searches]
    if steps != [3, 2, 1, 0]:
        case.miss("done_early", f"done rose after searches of steps {steps}, not 3, 2, 1, 0")
        return None
    stored = {}
    for x in searches:
        k = x["step"]
        if x["clocks"] != SEARCH_CLOCKS or x["clocks"] > SEARCH_LIMIT:
            case.miss(f"search_clocks_{k}", f"step {k}: half high {x['clocks']} clocks")
        if x["strobes"] != STROBES or len(x["codes"]) != 2:
            case.miss(f"strobes_{k}", f"step {k}: {x['strobes']} strobes")
            continue
        c1, c2 = x["codes"]
        offset = plant.offsets[k]
        e = plant.comparator.offset
        tolerance = 4 * COMPARATOR_NOISE / cal.SEARCH_STEP
        for swap, c in ((0, c1), (1, c2)):
            t = cal.search_target(offset, e, swap)
            if not (t - 1 - tolerance <= c <= t + tolerance):
                case.miss(f"search_code_{k}_{swap}",
                          f"step {k} {'swapped' if swap else 'direct'}: code {c}, target {t:.2f}")
        stored[k] = c1 + c2
        r = cal.residual_lsb(offset, stored[k])
        if abs(r) > 1:
            quiet = cal.noiseless_code(offset, e)
            case.miss(f"residual_{k}", f"step {k}: code {stored[k]}, target "
                      f"{cal.target_code(offset):.2f}, residual {r:+.2f} LSB; noiseless "
                      f"comparator: code {quiet}, residual {cal.residual_lsb(offset, quiet):+.2f} LSB")
    return stored


async def select(dut, case, stored, rng):
    """Walk the pins through every step change after done."""
    s = sample(dut)
    k = case.start_step
    if s["gsel"] != k or s["trim"] != stored.get(k):
        case.miss("select_at_done", f"at done gsel {s['gsel']} trim {s['trim']}, "
                  f"pins {k} code {stored.get(k)}")
    for new in walk_from(k):
        old = k
        first = int(rng.integers(2))
        changed = old ^ new
        order = [first, 1 - first] if changed == 3 else [0 if changed == 1 else 1]
        value = old
        for clock in range(len(order) + SELECT_CLOCKS):
            if clock < len(order):
                value ^= 1 << order[clock]
                dut.g.value = value
            await FallingEdge(dut.clk)
            s = sample(dut)
            if s["gsel"] not in (old, new):
                case.miss(f"third_step_{old}{new}", f"{old} to {new}: gsel {s['gsel']}")
            if s["gsel"] in stored and s["trim"] != stored[s["gsel"]]:
                case.miss(f"trim_code_{old}{new}", f"{old} to {new}: trim {s['trim']} "
                          f"with gsel {s['gsel']}, code {stored[s['gsel']]}")
            if s["half"] or s["hold"] or s["strobe"] or s["swap"] or not s["done"]:
                case.miss("search_after_done", f"{old} to {new}: a search output after done")
        if s["gsel"] != new:
            case.miss(f"select_{old}{new}", f"{old} to {new}: gsel {s['gsel']} "
                      f"{SELECT_CLOCKS} clocks after the pins")
        k = new


@cocotb.test()
async def logic_bench(dut):
    """Calibrations around the model, then the step selection."""
    Clock(dut.clk, PERIOD_NS, unit="ns").start()
    dut.en.value = 0
    dut.ready.value = 0
    dut.cmp.value = 0
    dut.g.value = 3
    await FallingEdge(dut.clk)
    dut.en.value = 1
    dut.ready.value = 1

    cases = []
    for name, plant, start in load_edges():
        cases.append(Case(name, plant, start, "en"))
    for seed in range(1, CASES + 1):
        plant = cal.draw_case(seed, COMPARATOR_OFFSET_MAX, COMPARATOR_NOISE)
        start = int(np.random.default_rng(10_000 + seed).integers(4))
        cases.append(Case(f"seed {seed}", plant, start, "en" if seed % 2 else "ready"))

    rng = np.random.default_rng(1)
    for n, case in enumerate(cases, 1):
        await reset(dut, case, rng)
        stored = await calibrate(dut, case, rng)
        if stored is not None and len(stored) == 4:
            await select(dut, case, stored, rng)
        if n % 50 == 0 or n == len(cases):
            dut._log.info("logic: %d of %d cases, %d with misses", n, len(cases),
                          sum(1 for c in cases[:n] if c.misses))

    results = {"cases": len(cases),
               "misses": [{"case": c.name, "check": k, "text": t}
                          for c in cases for k, t in c.misses.items()]}
    Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(results, indent=1))
