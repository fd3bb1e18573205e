#!/usr/bin/env python3
"""Bench figures from wrdata files"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

# The script is started as benches/post.py, so the project root is put on the path.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dobgain.measure import (
    MeasurementError,
    bandwidth_3db,
    compression_db,
    conversion_gain_db,
    first_rise,
    gain_at_output,
    oip3_dbm,
    period_means,
    source_amplitude,
    spread_pct,
    step_differences,
    tone_power,
)
from dobgain.wrdata import WrdataError, read_ac, read_transient

STEPS = 4


class PostError(Exception):
    """A run folder or option set that the figures cannot come from."""


def progress(message):
    print(f"post: {message}", file=sys.stderr, flush=True)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise PostError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def tones(path, options, frequencies, steady=1):
    """Tones in the window, and the largest change of the first few (steady) from the
    window just before it."""
    time, value = read_transient(path)
    length = options.periods / options.fif
    progress(f"{path.name}: {len(time)} points, window {options.t0:g} s + {length:g} s")
    now = tone_power(time, value, options.t0, length, frequencies)
    before = tone_power(time, value, options.t0 - length, length, frequencies[:steady])
    drift = max(abs(a.power_dbm - b.power_dbm) for a, b in zip(now, before))
    return now, drift


def dc_drift(path, options):
    """Change of a node's mean between the window and the period before it."""
    time, value = read_transient(path)
    length = options.periods / options.fif
    (now,) = period_means(time, value, options.t0, length, length)
    (before,) = period_means(time, value, options.t0 - length, length, length)
    return abs(now - before)


def envelope(path, options):
    """Least and largest LO-period mean of a current in the window, in uA."""
    time, value = read_transient(path)
    length = options.periods / options.fif
    means = np.abs(period_means(time, value, options.t0, length, 1 / options.flo))
    return 1e6 * means.min(), 1e6 * means.max()


def done_time(folder):
    """Rise of DONE, from done.txt."""
    time, value = read_transient(folder / "done.txt")
    return first_rise(time, value)


def top(options, folder):
    if options.after_done is not None:
        tdone = done_time(folder)
        progress(f"DONE rises at {tdone:.6g} s")
        options.t0 = tdone + options.after_done
    (upper, carrier), drift = tones(folder / "rfout.txt", options,
                                   [options.flo + options.fif, options.flo])
    figures = [
        ("gain_db", conversion_gain_db(upper.power_dbm, options.pin_dbm)),
        ("lo_ft_dbm", carrier.power_dbm),
        ("drift_db", drift),
    ]
    if options.step_after_done is not None:
        if options.after_done is None:
            raise PostError("--step-after-done needs --after-done")
        options.t0 = tdone + options.step_after_done
        (upper, carrier), drift = tones(folder / "rfout.txt", options,
                                       [options.flo + options.fif, options.flo])
        figures += [
            ("gain_step_db", conversion_gain_db(upper.power_dbm, options.pin_dbm)),
            ("lo_ft_step_dbm", carrier.power_dbm),
            ("drift_step_db", drift),
        ]
    return figures


def gain(options, folder):
    gains, drifts, shifts = [], [], []
    for step in range(STEPS):
        (upper,), drift = tones(folder / f"rfout_g{step}.txt", options,
                                [options.flo + options.fif])
        gains.append(conversion_gain_db(upper.power_dbm, options.pin_dbm))
        drifts.append(drift)
        shifts.append(dc_drift(folder / f"ifg_g{step}.txt", options))
    steps = [("step_db", difference) for difference in step_differences(gains)]
    return [("gain_max_db", gains[-1])] + steps + [
        ("drift_db", max(drifts)), ("ifg_drift_mv", 1e3 * max(shifts))]


def ifbw(options, folder):
    """Bandwidth of the switch currents, and balance of the two branch currents."""

    def response_at(frequency, value, point):
        # interpolate log magnitude and unwrapped phase against log frequency
        if not frequency[0] <= point <= frequency[-1]:
            raise PostError(f"{point:g} Hz is outside the sweep "
                            f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")
        if np.any(value == 0):
            raise PostError("branch ratio is zero at some frequency")
        log_frequency = np.log10(frequency)
        magnitude = np.interp(np.log10(point), log_frequency, np.log(np.abs(value)))
        phase = np.interp(np.log10(point), log_frequency, np.unwrap(np.angle(value)))
        return np.exp(magnitude + 1j * phase)

    def read(name):
        path = folder / name
        frequency, response = read_ac(path)
        progress(f"{path.name}: {len(frequency)} points, "
                 f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")
        return frequency, response

    bandwidths, branch_bandwidths, ratios, phases = [], [], [], []
    for step in reversed(range(STEPS)):
        # switch currents with one pair on, checked against the combiner shorted
        bandwidth = bandwidth_3db(*read(f"ifbw_g{step}.txt"), options.fref)
        shorted = bandwidth_3db(*read(f"ifbw_short_g{step}.txt"), options.fref)
        branch = bandwidth_3db(*read(f"ifbw_branch_g{step}.txt"), options.fref)
        progress(f"step {step}: -3 dB at {bandwidth / 1e6:.1f} MHz in the switches, "
                 f"{shorted / 1e6:.1f} MHz with the combiner shorted, "
                 f"{branch / 1e6:.1f} MHz at the branch outputs")
        if abs(bandwidth / shorted - 1) > options.tank_tolerance:
            raise PostError(
                f"step {step}: the -3 dB point moves from {shorted / 1e6:.1f} MHz with the "
                f"combiner shorted to {bandwidth / 1e6:.1f} MHz with it in place, so the "
                "output tank sets it, not the V-to-I stage")
        bandwidths.append(bandwidth / 1e6)
        branch_bandwidths.append(branch / 1e6)

        # branch ratio i(a)/i(b), ideally -1, with one pair on and at the LO crossing
        for state, name in (("one pair on", f"ifbw_ratio_g{step}.txt"),
                            ("crossing", f"ifbw_ratio_cross_g{step}.txt")):
            frequency, ratio = read(name)
            for point in options.balance_mhz:
                value = response_at(frequency, ratio, point * 1e6)
                ratios.append(abs(20 * math.log10(abs(value))))
                phases.append(180.0 - abs(math.degrees(np.angle(value))))
                progress(f"step {step}, {state}, {point:g} MHz: |i(a)/i(b)| "
                         f"{20 * math.log10(abs(value)):+.3f} dB, "
                         f"{phases[-1]:.2f} deg from antiphase")
    return ([("bw_mhz", bandwidth) for bandwidth in bandwidths]
            + [("spread_pct", spread_pct(bandwidths))]
            + [("bw_branch_mhz", bandwidth) for bandwidth in branch_bandwidths]
            + [("ratio_db", ratio) for ratio in ratios]
            + [("phase_deg", phase) for phase in phases])


def comp(options, folder):
    levels = options.pin_dbm
    surplus = folder / f"comp_{len(levels)}.txt"
    if surplus.exists():
        raise PostError(f"{surplus.name} exists but --pin-dbm gives {len(levels)} levels")

    # measure the sideband and both branch currents at each level
    outputs, drifts, shifts, branches = [], [], [], []
    for index in range(len(levels)):
        (upper,), drift = tones(folder / f"comp_{index}.txt", options,
                                [options.flo + options.fif])
        outputs.append(upper.power_dbm)
        drifts.append(drift)
        shifts.append(dc_drift(folder / f"ifg_{index}.txt", options))
        branches.append(envelope(folder / f"ia_{index}.txt", options)
                        + envelope(folder / f"ib_{index}.txt", options))

    # compare with the lowest level
    lowest = levels.index(min(levels))
    small_signal = conversion_gain_db(outputs[lowest], levels[lowest])
    compression = compression_db(levels, outputs, small_signal, options.target_dbm)
    target_gain = gain_at_output(levels, outputs, options.target_dbm)
    drive = source_amplitude(options.target_dbm - target_gain, options.source_ohm)

    # branch swings at the target output, between the levels that bracket it
    order = np.argsort(outputs)
    swings = [float(np.interp(options.target_dbm, np.asarray(outputs)[order],
                              np.asarray([branch[k] for branch in branches])[order]))
              for k in range(4)]
    names = ["a_min_ua", "a_max_ua", "b_min_ua", "b_max_ua"]
    return [("compression_db", compression), ("if_peak_mv", float(drive) * 1e3)] + list(
        zip(names, swings)) + [("drift_db", max(drifts)), ("ifg_drift_mv", 1e3 * max(shifts))]


def twotone(options, folder):
    first, second, lo = options.fif, options.fif2, options.flo
    frequencies = [lo + first, lo + second, lo + 2 * first - second, lo + 2 * second - first]
    (upper_first, upper_second, lower_product, upper_product), drift = tones(
        folder / "twotone.txt", options, frequencies, steady=2)
    intercept = oip3_dbm([upper_first.power_dbm, upper_second.power_dbm],
                         [lower_product.power_dbm, upper_product.power_dbm])
    return [("oip3_dbm", intercept), ("drift_db", drift)]


def parser():
    main = argparse.ArgumentParser(
        description="Print bench figures as 'name = value' from the wrdata files in $SIGNOFF_DIR.")
    commands = main.add_subparsers(dest="command", required=True)

    def window(command, help_text, after_done=False):
        sub = commands.add_parser(command, help=help_text)
        if after_done:
            start = sub.add_mutually_exclusive_group(required=True)
            start.add_argument("--t0", type=float, help="window start (s)")
            start.add_argument("--after-done", type=float,
                               help="window start after the rise of DONE in done.txt (s)")
            sub.add_argument("--step-after-done", type=float,
                             help="start of a second window after DONE, at the step that the "
                             "bench selects after the first (s)")
        else:
            sub.add_argument("--t0", type=float, required=True, help="window start (s)")
        sub.add_argument("--periods", type=int, required=True,
                         help="window length in IF periods")
        sub.add_argument("--fif", type=float, default=10e6, help="IF (Hz)")
        sub.add_argument("--flo", type=float, default=2.43e9, help="LO (Hz)")
        return sub

    sub = window("top", "gain_db and lo_ft_dbm from rfout.txt", after_done=True)
    sub.add_argument("--pin-dbm", type=float, required=True, help="available IF power (dBm)")
    sub.set_defaults(handler=top)

    sub = window("gain", "gain_max_db and step_db from rfout_g0.txt to rfout_g3.txt")
    sub.add_argument("--pin-dbm", type=float, required=True, help="available IF power (dBm)")
    sub.set_defaults(handler=gain)

    sub = commands.add_parser(
        "ifbw", help="bw_mhz, spread_pct, bw_branch_mhz, ratio_db and phase_deg from "
        "ifbw_g*.txt, ifbw_short_g*.txt, ifbw_branch_g*.txt, ifbw_ratio_g*.txt and "
        "ifbw_ratio_cross_g*.txt (steps 0 to 3)")
    sub.add_argument("--fref", type=float, default=10e6, help="reference frequency (Hz)")
    sub.add_argument("--balance-mhz", type=float, nargs="+", default=[10.0, 80.0, 160.0],
                     help="frequencies of the branch balance figures (MHz)")
    sub.add_argument("--tank-tolerance", type=float, default=0.02,
                     help="largest relative move of the -3 dB point when the combiner is shorted")
    sub.set_defaults(handler=ifbw)

    sub = window("comp", "compression_db and if_peak_mv from comp_0.txt, comp_1.txt, ...")
    sub.add_argument("--pin-dbm", type=float, nargs="+", required=True,
                     help="available IF power of each file in order (dBm)")
    sub.add_argument("--target-dbm", type=float, default=-18.0, help="output power (dBm)")
    sub.add_argument("--source-ohm", type=float, default=50.0, help="IF source resistance")
    sub.set_defaults(handler=comp)

    sub = window("twotone", "oip3_dbm from twotone.txt")
    sub.add_argument("--fif2", type=float, default=15e6, help="second IF tone (Hz)")
    sub.set_defaults(handler=twotone)
    return main


def main():
    options = parser().parse_args()
    try:
        figures = options.handler(options, run_folder())
        for name, value in figures:
            if not math.isfinite(value):
                raise PostError(f"{name} is {value}")
    except (PostError, WrdataError, MeasurementError) as error:
        print(f"post {options.command}: error: {error}", file=sys.stderr)
        return 1

    # print only once every figure is known
    for name, value in figures:
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
