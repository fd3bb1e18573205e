"""Bench post script tests"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
POST = ROOT / "benches" / "post.py"

LO = 2.43e9
IF = 10e6
# window 120 to 220 ns, checked against 20 to 120 ns
STEPS = 4
WINDOW = ["--t0", "120e-9", "--periods", "1"]

# 100 mV open circuit behind 50 ohm
SOURCE = 0.1
PIN_DBM = 10 * np.log10(SOURCE**2 / (8 * 50) / 1e-3)


def uneven_time(end, seed=1):
    steps = np.random.default_rng(seed).uniform(4e-12, 12e-12, int(end / 4e-12))
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= end + 12e-12]


def peak(power_dbm):
    return np.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))


def write_transient(path, time, value):
    np.savetxt(path, np.column_stack([time, value]), fmt="%.12e",
               header="time v(rfout)", comments=" ")


def write_ac(path, frequency, response):
    data = np.column_stack([frequency, response.real, response.imag])
    np.savetxt(path, data, fmt="%.12e", header="frequency idiff idiff", comments=" ")


def sideband(time, amplitude, carrier=1e-3):
    return (0.9
            + amplitude * np.cos(2 * np.pi * (LO + IF) * time + 0.4)
            + 0.3 * amplitude * np.cos(2 * np.pi * (LO - IF) * time)
            + carrier * np.sin(2 * np.pi * LO * time))


def if_node(time):
    # IF on a bias node, whole periods in every window
    return 0.6 + 0.05 * np.sin(2 * np.pi * IF * time)


def branch(time, bias, swing):
    # a branch current: bias, IF swing and LO-rate ripple that the envelope removes
    return (bias + swing * np.sin(2 * np.pi * IF * time)
            + 200e-6 * np.cos(2 * np.pi * 2 * LO * time))


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    print("post.py", " ".join(arguments))
    return subprocess.run([sys.executable, str(POST), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(run):
    assert run.returncode == 0, run.stderr
    printed = {}
    for line in run.stdout.splitlines():
        name, value = line.split(" = ")
        printed.setdefault(name, []).append(float(value))
    return printed


def assert_failed(run, message):
    assert run.returncode != 0
    assert " = " not in run.stdout
    assert message in run.stderr


def test_top(tmp_path):
    time = uneven_time(225e-9)
    write_transient(tmp_path / "rfout.txt", time, sideband(time, 0.03, carrier=1.5e-3))
    printed = figures(run_post(tmp_path, "top", *WINDOW, "--pin-dbm", str(PIN_DBM)))
    assert printed["gain_db"] == pytest.approx([10 * np.log10(4 * (0.03 / SOURCE) ** 2)], abs=0.02)
    assert printed["lo_ft_dbm"] == pytest.approx([10 * np.log10(1.5e-3**2 / 100 / 1e-3)], abs=0.02)
    assert printed["drift_db"][0] == pytest.approx(0, abs=0.01)


def test_gain(tmp_path):
    time = uneven_time(225e-9)
    gains = [-14.2, -11.0, -8.1, -5.0]
    for step, gain in enumerate(gains):
        write_transient(tmp_path / f"rfout_g{step}.txt", time, sideband(time, peak(PIN_DBM + gain)))
        write_transient(tmp_path / f"ifg_g{step}.txt", time, if_node(time))
    printed = figures(run_post(tmp_path, "gain", *WINDOW, "--pin-dbm", str(PIN_DBM)))
    assert printed["gain_max_db"] == pytest.approx([-5.0], abs=0.02)
    assert printed["step_db"] == pytest.approx([3.1, 2.9, 3.2], abs=0.002)
    assert printed["drift_db"][0] == pytest.approx(0, abs=0.01)
    assert printed["ifg_drift_mv"][0] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("settling", [0, 2])
def test_gain_shows_a_settling_window(tmp_path, settling):
    # a sideband growing 10 % and a node falling 4 mV between the two windows, in either step
    time = uneven_time(225e-9)
    growth = 1 + 0.1 * np.clip((time - 20e-9) / 200e-9, 0, 1)
    fall = -4e-3 * np.clip((time - 20e-9) / 100e-9, 0, 1)
    for step in range(STEPS):
        moving = step == settling
        write_transient(tmp_path / f"rfout_g{step}.txt", time,
                        sideband(time, 0.03 * (growth if moving else 1)))
        write_transient(tmp_path / f"ifg_g{step}.txt", time, if_node(time) + (fall if moving else 0))
    printed = figures(run_post(tmp_path, "gain", *WINDOW, "--pin-dbm", str(PIN_DBM)))
    # mean amplitude 1.075 against 1.025 of the first window
    assert printed["drift_db"][0] == pytest.approx(20 * np.log10(1.075 / 1.025), abs=0.02)
    # means -2 mV and -4 mV in the two windows
    assert printed["ifg_drift_mv"][0] == pytest.approx(2.0, abs=0.05)


def write_ifbw(folder, corners, ratios=None, shorted=None, crossing=None, branch=None):
    """Switch and branch difference currents of single-pole roll-off, and the branch ratio
    with one pair on and at the crossing, for each step."""
    frequency = np.logspace(5, 10, 251)
    for step, corner in enumerate(corners):
        response = 2e-3 / (1 + 1j * frequency / corner)
        write_ac(folder / f"ifbw_g{step}.txt", frequency, response)
        short_corner = corner if shorted is None else shorted[step]
        write_ac(folder / f"ifbw_short_g{step}.txt", frequency,
                 2e-3 / (1 + 1j * frequency / short_corner))
        branch_corner = 2 * corner if branch is None else branch[step]
        write_ac(folder / f"ifbw_branch_g{step}.txt", frequency,
                 2e-3 / (1 + 1j * frequency / branch_corner))
        ratio = -np.ones(len(frequency)) if ratios is None else ratios[step](frequency)
        write_ac(folder / f"ifbw_ratio_g{step}.txt", frequency, ratio + 0j)
        cross = -np.ones(len(frequency)) if crossing is None else crossing[step](frequency)
        write_ac(folder / f"ifbw_ratio_cross_g{step}.txt", frequency, cross + 0j)
    return frequency


def test_ifbw(tmp_path):
    corners = [150e6, 130e6, 110e6, 95e6]
    write_ifbw(tmp_path, corners)
    printed = figures(run_post(tmp_path, "ifbw"))
    expected = [corner * np.sqrt(1 + 2 * (IF / corner) ** 2) / 1e6 for corner in corners[::-1]]
    assert printed["bw_mhz"] == pytest.approx(expected, rel=2e-3)
    spread = (max(expected) - min(expected)) / min(expected) * 100
    assert printed["spread_pct"] == pytest.approx([spread], abs=0.3)
    assert printed["bw_branch_mhz"] == pytest.approx(
        [2 * corner * np.sqrt(1 + 2 * (IF / (2 * corner)) ** 2) / 1e6
         for corner in corners[::-1]], rel=2e-3)
    assert printed["ratio_db"] == pytest.approx([0.0] * 24, abs=1e-9)
    assert printed["phase_deg"] == pytest.approx([0.0] * 24, abs=1e-9)


def test_ifbw_spread_takes_both_ends(tmp_path):
    # the widest step first, then the narrowest first
    for corners in ([95e6, 150e6, 130e6, 110e6], [150e6, 95e6, 110e6, 130e6]):
        write_ifbw(tmp_path, corners)
        printed = figures(run_post(tmp_path, "ifbw"))
        widest = 150e6 * np.sqrt(1 + 2 * (IF / 150e6) ** 2)
        narrowest = 95e6 * np.sqrt(1 + 2 * (IF / 95e6) ** 2)
        assert printed["spread_pct"] == pytest.approx(
            [(widest - narrowest) / narrowest * 100], abs=0.3)


def test_ifbw_balance(tmp_path):
    # branch a 10 % strong with a 0.1 ns delay, branch b 10 % strong with a 0.1 ns lead:
    # both give 0.828 dB, and 0.36, 2.88, 5.76 deg from antiphase at 10, 80, 160 MHz;
    # balanced at the crossing
    def strong_a(frequency):
        return -1.1 * np.exp(-2j * np.pi * frequency * 0.1e-9)

    def strong_b(frequency):
        return -np.exp(2j * np.pi * frequency * 0.1e-9) / 1.1

    write_ifbw(tmp_path, [150e6] * 4, ratios=[strong_a, strong_b, strong_a, strong_b])
    printed = figures(run_post(tmp_path, "ifbw"))
    assert printed["ratio_db"] == pytest.approx(
        ([20 * np.log10(1.1)] * 3 + [0.0] * 3) * 4, abs=1e-3)
    assert printed["phase_deg"] == pytest.approx(([0.36, 2.88, 5.76] + [0.0] * 3) * 4, abs=0.01)


def test_ifbw_balance_at_crossing(tmp_path):
    # the crossing is judged too: branch b 2 dB weak there alone, in both step orders
    def weak_b(frequency):
        return -np.ones(len(frequency)) * 10 ** (2 / 20)

    for crossing in ([weak_b] + [None] * 3, [None] * 3 + [weak_b]):
        crossing = [c or (lambda f: -np.ones(len(f))) for c in crossing]
        write_ifbw(tmp_path, [150e6] * 4, crossing=crossing)
        printed = figures(run_post(tmp_path, "ifbw"))
        assert max(printed["ratio_db"]) == pytest.approx(2.0, abs=1e-6)
        assert sorted(printed["ratio_db"])[-4] == pytest.approx(0.0, abs=1e-9)


def test_ifbw_in_phase_branches(tmp_path):
    # equal currents in phase are 180 deg from antiphase, not 0
    write_ifbw(tmp_path, [150e6] * 4, ratios=[lambda f: np.ones(len(f))] * 4)
    printed = figures(run_post(tmp_path, "ifbw"))
    assert printed["phase_deg"] == pytest.approx(([180.0] * 3 + [0.0] * 3) * 4, abs=1e-6)


def test_ifbw_tank_limited(tmp_path):
    # the -3 dB point moves when the combiner is shorted: not a bandwidth of the stage
    write_ifbw(tmp_path, [150e6] * 4, shorted=[150e6, 150e6, 150e6, 300e6])
    assert_failed(run_post(tmp_path, "ifbw"), "output tank sets it")


def test_ifbw_missing_ratio(tmp_path):
    write_ifbw(tmp_path, [150e6] * 4)
    (tmp_path / "ifbw_ratio_g2.txt").unlink()
    assert_failed(run_post(tmp_path, "ifbw"), "ifbw_ratio_g2.txt: no such file")


def test_ifbw_missing_crossing(tmp_path):
    write_ifbw(tmp_path, [150e6] * 4)
    (tmp_path / "ifbw_ratio_cross_g0.txt").unlink()
    assert_failed(run_post(tmp_path, "ifbw"), "ifbw_ratio_cross_g0.txt: no such file")


def test_ifbw_missing_branch(tmp_path):
    write_ifbw(tmp_path, [150e6] * 4)
    (tmp_path / "ifbw_branch_g3.txt").unlink()
    assert_failed(run_post(tmp_path, "ifbw"), "ifbw_branch_g3.txt: no such file")


def test_ifbw_balance_outside_sweep(tmp_path):
    write_ifbw(tmp_path, [150e6] * 4)
    assert_failed(run_post(tmp_path, "ifbw", "--balance-mhz", "10", "20000"),
                  "outside the sweep")


def test_comp(tmp_path):
    # gains -5.8, -5.0, -5.3 dB, small-signal level second
    time = uneven_time(225e-9)
    levels = [-12.0, -40.0, -14.0]
    outputs = [-17.8, -45.0, -19.3]
    swings = [100e-6, 10e-6, 80e-6]
    for index, output in enumerate(outputs):
        write_transient(tmp_path / f"comp_{index}.txt", time, sideband(time, peak(output)))
        write_transient(tmp_path / f"ifg_{index}.txt", time, if_node(time))
        write_transient(tmp_path / f"ia_{index}.txt", time, branch(time, -400e-6, swings[index]))
        write_transient(tmp_path / f"ib_{index}.txt", time,
                        branch(time, -300e-6, -0.5 * swings[index]))
    printed = figures(run_post(tmp_path, "comp", *WINDOW, "--pin-dbm", *map(str, levels)))
    target_gain = -5.3 + (1.3 / 1.5) * -0.5
    assert printed["compression_db"] == pytest.approx([-5.0 - target_gain], abs=0.01)
    drive = np.sqrt(8 * 50 * 1e-3 * 10 ** ((-18.0 - target_gain) / 10)) * 1e3
    assert printed["if_peak_mv"] == pytest.approx([drive], rel=5e-3)

    # swings at -18 dBm output: 1.3 / 1.5 of the way from 80 uA to 100 uA
    swing = 80 + (1.3 / 1.5) * 20
    assert printed["a_min_ua"] == pytest.approx([400 - swing], abs=0.5)
    assert printed["a_max_ua"] == pytest.approx([400 + swing], abs=0.5)
    assert printed["b_min_ua"] == pytest.approx([300 - swing / 2], abs=0.5)
    assert printed["b_max_ua"] == pytest.approx([300 + swing / 2], abs=0.5)


def test_twotone(tmp_path):
    # cubic y = x - a x^3 of two tones of amplitude A
    amplitude, cubic = 0.05, 4.0
    time = uneven_time(430e-9)
    tones = amplitude * (np.cos(2 * np.pi * (LO + IF) * time)
                         + np.cos(2 * np.pi * (LO + 1.5 * IF) * time))
    write_transient(tmp_path / "twotone.txt", time, tones - cubic * tones**3)
    printed = figures(run_post(tmp_path, "twotone", "--t0", "220e-9", "--periods", "2"))

    # fundamental A - 9/4 a A^3, products 3/4 a A^3
    fundamental = amplitude - 9 / 4 * cubic * amplitude**3
    product = 3 / 4 * cubic * amplitude**3
    intercept = 10 * np.log10(fundamental**3 / product / 100 / 1e-3)
    assert printed["oip3_dbm"] == pytest.approx([intercept], abs=0.03)


@pytest.mark.parametrize("fundamentals, products", [
    ((0.04, 0.05), (2e-4, 5e-4)),
    ((0.05, 0.04), (5e-4, 2e-4)),
])
def test_twotone_takes_worst_case(tmp_path, fundamentals, products):
    time = uneven_time(430e-9)
    frequencies = [LO + IF, LO + 1.5 * IF, LO + 0.5 * IF, LO + 2 * IF]
    value = sum(amplitude * np.cos(2 * np.pi * frequency * time)
                for amplitude, frequency in zip(fundamentals + products, frequencies))
    write_transient(tmp_path / "twotone.txt", time, value)
    printed = figures(run_post(tmp_path, "twotone", "--t0", "220e-9", "--periods", "2"))

    # weaker fundamental 40 mV, worse product 0.5 mV
    fundamental = 10 * np.log10(0.04**2 / 100 / 1e-3)
    product = 10 * np.log10(5e-4**2 / 100 / 1e-3)
    intercept = fundamental + (fundamental - product) / 2
    assert printed["oip3_dbm"] == pytest.approx([intercept], abs=0.03)


def test_twotone_needs_whole_periods(tmp_path):
    time = uneven_time(225e-9)
    write_transient(tmp_path / "twotone.txt", time, sideband(time, 0.03))
    assert_failed(run_post(tmp_path, "twotone", *WINDOW), "not a whole number")


def test_missing_file(tmp_path):
    time = uneven_time(225e-9)
    for step in range(3):
        write_transient(tmp_path / f"rfout_g{step}.txt", time, sideband(time, 0.03))
        write_transient(tmp_path / f"ifg_g{step}.txt", time, if_node(time))
    assert_failed(run_post(tmp_path, "gain", *WINDOW, "--pin-dbm", "-16"),
                  "rfout_g3.txt: no such file")


def test_missing_branch_current(tmp_path):
    time = uneven_time(225e-9)
    for index in range(2):
        write_transient(tmp_path / f"comp_{index}.txt", time, sideband(time, 0.03 * (index + 1)))
        write_transient(tmp_path / f"ifg_{index}.txt", time, if_node(time))
        write_transient(tmp_path / f"ia_{index}.txt", time, branch(time, -4e-4, 1e-5))
    assert_failed(run_post(tmp_path, "comp", *WINDOW, "--pin-dbm", "-40", "-34"),
                  "ib_0.txt: no such file")


def test_window_needs_the_period_before(tmp_path):
    time = uneven_time(225e-9)
    write_transient(tmp_path / "rfout.txt", time, sideband(time, 0.03))
    assert_failed(run_post(tmp_path, "top", "--t0", "50e-9", "--periods", "1",
                           "--pin-dbm", "-16"), "is not covered by data")


def test_garbled_file(tmp_path):
    write_ifbw(tmp_path, [100e6] * 4)
    path = tmp_path / "ifbw_g1.txt"
    path.write_text(path.read_text().replace("e+07 ", "e+07 nan ", 1))
    assert_failed(run_post(tmp_path, "ifbw"), "ifbw_g1.txt:")


def test_garbled_ratio(tmp_path):
    write_ifbw(tmp_path, [100e6] * 4)
    path = tmp_path / "ifbw_ratio_g3.txt"
    path.write_text(path.read_text().replace("e+07 ", "e+07 x ", 1))
    assert_failed(run_post(tmp_path, "ifbw"), "ifbw_ratio_g3.txt:")


def test_flat_response(tmp_path):
    frequency = np.logspace(5, 10, 51)
    for step in range(4):
        for name in ("ifbw", "ifbw_short", "ifbw_ratio"):
            write_ac(tmp_path / f"{name}_g{step}.txt", frequency, np.ones(51) + 0j)
    assert_failed(run_post(tmp_path, "ifbw"), "never falls")


def test_surplus_level(tmp_path):
    time = uneven_time(225e-9)
    for index in range(3):
        write_transient(tmp_path / f"comp_{index}.txt", time, sideband(time, 0.03))
    assert_failed(run_post(tmp_path, "comp", *WINDOW, "--pin-dbm", "-40", "-14"),
                  "comp_2.txt exists")


def test_no_run_folder(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    run = subprocess.run([sys.executable, str(POST), "ifbw"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert_failed(run, "SIGNOFF_DIR is not set")


def test_top_windows_after_done(tmp_path):
    # DONE rises at 20 ns; the highest step from 130 ns, the next from 420 ns
    time = uneven_time(525e-9)
    step = time > 300e-9
    rfout = np.where(step, sideband(time, 0.03 / 2, carrier=3e-3), sideband(time, 0.03))
    write_transient(tmp_path / "rfout.txt", time, rfout)
    write_transient(tmp_path / "done.txt", time, np.where(time > 20e-9, 1.8, 0.0))
    printed = figures(run_post(tmp_path, "top", "--after-done", "110e-9", "--step-after-done",
                               "400e-9", "--periods", "1", "--pin-dbm", str(PIN_DBM)))
    assert printed["gain_db"] == pytest.approx([10 * np.log10(4 * (0.03 / SOURCE) ** 2)], abs=0.02)
    assert printed["gain_step_db"][0] - printed["gain_db"][0] == pytest.approx(-6.02, abs=0.02)
    assert printed["lo_ft_step_dbm"] == pytest.approx([10 * np.log10(3e-3**2 / 100 / 1e-3)],
                                                      abs=0.02)
    assert printed["drift_step_db"][0] == pytest.approx(0, abs=0.01)


def test_top_without_done(tmp_path):
    time = uneven_time(525e-9)
    write_transient(tmp_path / "rfout.txt", time, sideband(time, 0.03))
    run = run_post(tmp_path, "top", "--after-done", "110e-9", "--periods", "1",
                   "--pin-dbm", str(PIN_DBM))
    assert run.returncode != 0
    assert " = " not in run.stdout
