"""Logic bench runner"""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

# Icarus under cocotb, then the start-up case in Verilator; exits non-zero
# when a simulation can't run or its output can't be read
ROOT = Path(__file__).resolve().parents[2]
SAR = ROOT / "rtl" / "sar.sv"
STARTUP_TB = ROOT / "rtl" / "bench" / "startup_tb.sv"
STARTUP_SEEDS = [1, 2, 3, 4, 5, 6, 7, 8]
CALIBRATION_CLOCKS = 402
SEARCH_CLOCKS = 51
SEARCH_STEPS = [3, 2, 1, 0]

STARTUP_LINE = re.compile(
    r"^startup: ready_clock=(\d+) done_clock=(-?\d+) searches=(\d+) "
    r"search_clocks=((?:\d+,)*) search_steps=((?:\d+,)*) done_early=([01])$")


def parse_startup(text):
    """The one result line of a start-up run; ValueError when absent or garbled."""
    lines = [line for line in text.splitlines() if line.startswith("startup: ready_clock")]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} start-up result lines, not 1")
    m = STARTUP_LINE.match(lines[0].strip())
    if not m:
        raise ValueError(f"unreadable start-up line: {lines[0]!r}")

    def numbers(field):
        return [int(x) for x in field.split(",") if x]

    return {"ready_clock": int(m[1]), "done_clock": int(m[2]), "searches": int(m[3]),
            "search_clocks": numbers(m[4]), "search_steps": numbers(m[5]),
            "done_early": int(m[6])}


def judge_startup(result):
    """Misses of one start-up run: done only after four whole searches, in time."""
    misses = []
    if result["done_clock"] < 0:
        misses.append("done never rose")
    elif result["done_early"]:
        misses.append(f"done rose after {result['searches']} searches or before READY")
    elif result["done_clock"] - result["ready_clock"] != CALIBRATION_CLOCKS:
        misses.append(f"done {result['done_clock'] - result['ready_clock']} clocks after READY, "
                      f"not {CALIBRATION_CLOCKS}")
    if result["search_steps"][:4] != SEARCH_STEPS:
        misses.append(f"searched steps {result['search_steps']}, not {SEARCH_STEPS}")
    if result["search_clocks"][:4] != [SEARCH_CLOCKS] * 4:
        misses.append(f"searches of {result['search_clocks']} clocks, not {SEARCH_CLOCKS}")
    return misses


def run_icarus(work, cases):
    """The cocotb bench in Icarus; its results, or RuntimeError."""
    from cocotb_tools.runner import get_results, get_runner

    results_file = work / "logic_results.json"
    results_file.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=[SAR], hdl_toplevel="sar", build_dir=work / "icarus",
                 timescale=("1ns", "1ps"), always=True)
    env = {"LOGIC_RESULTS": str(results_file), "LOGIC_CASES": str(cases),
           "PYTHONPATH": os.pathsep.join([str(ROOT / "rtl" / "bench"), str(ROOT)])}
    xml = runner.test(test_module="logic_bench", hdl_toplevel="sar", test_dir=work,
                      build_dir=work / "icarus", extra_env=env, seed=1,
                      results_xml=str(work / "logic_results.xml"))
    total, failed = get_results(xml)
    if total != 1 or failed != 0 or not results_file.exists():
        raise RuntimeError(f"cocotb ran {total} tests, {failed} failed")
    return json.loads(results_file.read_text())


def run_startup(work):
    """The start-up case for each seed; a list of (seed, misses)."""
    build = work / "verilator"
    cmd = ["verilator", "--binary", "--x-initial", "unique", "--x-assign", "unique",
           "--top-module", "startup_tb", "-Mdir", str(build), str(STARTUP_TB), str(SAR)]
    print("logic: building the start-up case in Verilator", flush=True)
    done = subprocess.run(cmd, capture_output=True, text=True, cwd=work)
    if done.returncode != 0:
        print(done.stdout + done.stderr)
        raise RuntimeError("Verilator failed")
    out = []
    for seed in STARTUP_SEEDS:
        ready = 5 + 7 * seed
        run = subprocess.run([str(build / "Vstartup_tb"), "+verilator+rand+reset+2",
                              f"+verilator+seed+{seed}", f"+ready={ready}"],
                             capture_output=True, text=True, cwd=work, timeout=120)
        if run.returncode != 0:
            print(run.stdout + run.stderr)
            raise RuntimeError(f"start-up seed {seed} exited {run.returncode}")
        for line in run.stdout.splitlines():
            if line.startswith("startup: initial"):
                print(f"logic: seed {seed} {line[9:]}")
        result = parse_startup(run.stdout)
        misses = judge_startup(result)
        print(f"logic: start-up seed {seed}: READY at clock {result['ready_clock']}, done at "
              f"{result['done_clock']}, {result['searches']} searches: "
              f"{'miss' if misses else 'pass'}", flush=True)
        out.append((seed, misses))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", type=int, default=300, help="seeded cases")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args()
    work = Path(args.dir).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        print(f"logic: {args.cases} seeded cases and the edge cases in Icarus", flush=True)
        results = run_icarus(work, args.cases)
        startup = run_startup(work)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as err:
        print(f"logic: the bench could not run: {err}")
        return 1

    misses = [f"{m['case']}: {m['check']}: {m['text']}" for m in results["misses"]]
    misses += [f"start-up seed {seed}: {text}" for seed, texts in startup for text in texts]
    for miss in misses:
        print(f"logic: miss: {miss}")
    print(f"cases = {results['cases']}")
    print(f"startup_seeds = {len(startup)}")
    print(f"failures = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
