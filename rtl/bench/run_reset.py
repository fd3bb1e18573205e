"""Reset test runner"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# exits non-zero when the test can't run or its report can't be read
ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "bench" / "reset_tb.sv", ROOT / "rtl" / "sar.sv"]

CHECK_LINE = re.compile(r"^reset: (.+): unknown=(\d+) of (\d+)((?: \w+)*)$")
TOTAL_LINE = re.compile(r"^reset: checks=(\d+) unknown_outputs=(\d+)$")


def parse_reset(text):
    """Each check's unknown outputs and the total; ValueError when garbled."""
    checks = []
    total = None
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("reset: "):
            continue
        if m := TOTAL_LINE.match(line):
            if total is not None:
                raise ValueError("two totals")
            total = (int(m[1]), int(m[2]))
        elif m := CHECK_LINE.match(line):
            names = m[4].split()
            if len(names) != int(m[2]):
                raise ValueError(f"count and names disagree: {line!r}")
            checks.append((m[1], int(m[2]), names))
        else:
            raise ValueError(f"unreadable line: {line!r}")
    if total is None:
        raise ValueError("no total line")
    if total[0] != len(checks) or total[1] != sum(n for _, n, _ in checks):
        raise ValueError(f"total {total} disagrees with {len(checks)} checks")
    if not checks:
        raise ValueError("no checks")
    return checks, total[1]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "build/reset"))
    args = parser.parse_args()
    work = Path(args.dir).resolve()
    work.mkdir(parents=True, exist_ok=True)

    print("reset: building the reset test in Icarus", flush=True)
    image = work / "reset.vvp"
    image.unlink(missing_ok=True)
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                               capture_output=True, text=True, cwd=work)
        if build.returncode != 0 or not image.exists():
            print(build.stdout + build.stderr)
            print("reset: the test could not be built")
            return 1
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                             cwd=work, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as err:
        print(f"reset: the test could not run: {err}")
        return 1
    print(run.stdout, end="")
    if run.returncode != 0:
        print(run.stderr)
        print(f"reset: the simulation exited {run.returncode}")
        return 1
    try:
        checks, unknown = parse_reset(run.stdout)
    except ValueError as err:
        print(f"reset: the report can't be read: {err}")
        return 1
    for scenario, n, names in checks:
        if n:
            print(f"reset: miss: {scenario}: {' '.join(names)}")
    print(f"checks = {len(checks)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
