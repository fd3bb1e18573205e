#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dobgain.measure import conversion_gain_db, tone_power  # noqa: E402
from dobgain.wrdata import read_ac, read_transient  # noqa: E402

STEPS = 4
LO = 2.43e9
IF = 10e6
GAIN_WINDOW = 300e-9
PIN_DBM = -30.0
LIMIT_DBM = -45.0


def run_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"plot: no run folder {folder}")
    return folder


def gain_at_10mhz(folder, step):
    """Conversion gain of one step from the gain bench's coherent window."""
    time, value = read_transient(folder / f"rfout_g{step}.txt")
    (upper,) = tone_power(time, value, GAIN_WINDOW, 1 / IF, [LO + IF])
    return conversion_gain_db(upper.power_dbm, PIN_DBM)


def plot_gain(spec, corner, label, out):
    """Conversion gain against IF frequency: the gain bench's 10 MHz figure of each step,
    shaped by the branch-current response that ifbw gives with the quad static."""
    gain_folder = run_folder(spec, "gain", corner)
    ifbw_folder = run_folder(spec, "ifbw", corner)
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    for step in reversed(range(STEPS)):
        frequency, response = read_ac(ifbw_folder / f"ifbw_g{step}.txt")
        at_if = np.interp(IF, frequency, np.abs(response))
        shape_db = 20 * np.log10(np.abs(response) / at_if)
        gain = gain_at_10mhz(gain_folder, step)
        print(f"plot: step {step}: {gain:.2f} dB at 10 MHz", file=sys.stderr)
        keep = frequency <= 1e9
        axes.semilogx(frequency[keep] / 1e6, gain + shape_db[keep], label=f"G1:G0 = {step:02b}")
    axes.set_xlabel("IF frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Conversion gain, {corner}, {label}", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: wrote {out}", file=sys.stderr)


def plot_leakage(spec, corner, out):
    """LO leakage against residual offset over the model's population."""
    path = run_folder(spec, "model", corner) / "model_population.csv"
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"plot: {path} holds no draws")
    residual = np.array([float(row["residual_mv"]) for row in rows])
    leak = np.array([float(row["leak_dbm"]) for row in rows])
    figure, axes = plt.subplots(figsize=(5.2, 3.4), dpi=100)
    axes.plot(residual, leak, ".", markersize=3)
    axes.axhline(LIMIT_DBM, color="k", linestyle="--", linewidth=1, label="-45 dBm")
    axes.set_xlabel("residual branch offset at the IF input (mV)")
    axes.set_ylabel("LO leakage at RFOUT (dBm)")
    axes.set_title(f"Model population ({len(rows)} draws shown), {corner}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    print(f"plot: wrote {out}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the run's spec folder, e.g. build/signoff/dobgain/spec")
    parser.add_argument("--corner", default="tt", help="corner of the gain plot")
    parser.add_argument("--yield-corner", default="ss_cold", help="corner of the leakage plot")
    parser.add_argument("--label", default="extracted core", help="what the gain run simulated")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the PNG files")
    options = parser.parse_args()
    out = Path(options.out)
    plot_gain(options.spec, options.corner, options.label, out / "datasheet_gain.png")
    plot_leakage(options.spec, options.yield_corner, out / "datasheet_leakage.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
