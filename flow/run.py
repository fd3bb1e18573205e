"""Calibration logic through the OpenROAD flow"""
import argparse
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import reports  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TOP = "sar"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")


def rtl_files():
    """The logic's sources: every rtl/*.sv but the ngspice wrappers."""
    files = sorted(p for p in (ROOT / "rtl").glob("*.sv") if not p.stem.endswith("_cosim"))
    if not files:
        raise SystemExit("flow: no RTL in rtl/")
    return files


def run_flow(out, cores, seed):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise SystemExit("flow: FLOW_HOME does not hold OpenROAD-flow-scripts")
    env = dict(os.environ, TMPDIR="/tmp")  # Yosys's abc hangs under a long TMPDIR
    make = ["make", "--no-print-directory", "-f", f"{flow_home}/Makefile",
            f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
            f"WORK_HOME={out}", f"NUM_CORES={cores}", f"OR_SEED={seed}",
            "VERILOG_FILES=" + " ".join(str(p) for p in rtl_files())]
    log = out / "flow.log"
    # Run each stage
    with open(log, "w") as fh:
        for stage in STAGES:
            start = time.time()
            print(f"flow: {stage} ...", flush=True)
            done = subprocess.run(make + [stage], cwd=out, env=env, stdout=fh,
                                  stderr=subprocess.STDOUT)
            if done.returncode:
                print(f"flow: {stage} failed (exit {done.returncode}), see {log}")
                return False
            print(f"flow: {stage} done in {time.time() - start:.0f} s", flush=True)
    return True


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flow",
                        help="run folder (emptied first)")
    parser.add_argument("--cores", type=int, default=2)
    parser.add_argument("--seed", type=int, default=1, help="OR_SEED of the flow")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in --out")
    args = parser.parse_args()
    out = args.out.resolve()
    if not args.reports_only:
        # Empty the run folder
        shutil.rmtree(out, ignore_errors=True)
        out.mkdir(parents=True)
        print(f"flow: {TOP} from {', '.join(p.name for p in rtl_files())} into {out}")
        if not run_flow(out, args.cores, args.seed):
            return 1
    # Read the figures
    try:
        figures = reports.read_run(out, TOP)
    except reports.ReportError as err:
        print(f"flow: {err}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
