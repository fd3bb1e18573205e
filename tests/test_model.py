"""Model tests: a case worked by hand, and parameter files that must fail"""

import math

import numpy as np
import pytest

from model import chain, leakage, params

# a chain worked by hand: 2 mS, switching factor 2/pi shared by the two sides, 250 ohm
HAND = {
    "vdd": 1.62, "temp": -20,
    "gm3": 2e-3, "gm2": 2e-3 / 10 ** (3 / 20), "gm1": 1e-3, "gm0": 1e-3 / 10 ** (3.6 / 20),
    "kp_re": 1 / math.pi, "kp_im": 0.0, "kn_re": -1 / math.pi, "kn_im": 0.0,
    "zp_re": 0.0, "zp_im": 250.0, "zn_re": 0.0, "zn_im": -250.0, "buffer_factor": 1.0,
    "klo_re": 0.0, "klo_im": 400.0, "vd_re": 1e-4, "vd_im": 0.0,
    "vd_sigma_re": 0.0, "vd_sigma_im": 0.0,
    "sid": 1e-20, "sout": 0.0,
    "offset_mean": 0.0, "offset_sigma": 0.0,
    **{f"w{k}": 0.8e-6 * 2 ** k for k in range(8)},
    **{f"w{k}_sigma": 0.0 for k in range(8)}, "trim_gain_sigma": 0.0,
    "half": -0.8e-6, "half_sigma": 0.0,
}


def write(tmp_path, values, extra=""):
    path = tmp_path / "params.txt"
    params.write(path, values)
    if extra:
        path.write_text(path.read_text() + extra)
    return path


def test_chain_worked_by_hand(tmp_path):
    p = params.read(write(tmp_path, HAND))
    # v_out / v_s = 2e-3 * 0.6366 * 250 = 0.3183; G = 4 * 0.3183^2 = 0.4053 = -3.922 dB
    assert chain.switching_factor(p) == pytest.approx(2 / math.pi)
    assert chain.conversion_gain_db(p, 3) == pytest.approx(-3.922, abs=0.001)
    steps = chain.steps_db(p)
    assert steps[0] == pytest.approx(3.0, abs=1e-9)
    assert steps[1] == pytest.approx(20 * math.log10(2e-3 / 10 ** 0.15 / 1e-3), abs=1e-9)
    assert steps[2] == pytest.approx(3.6, abs=1e-9)
    assert chain.step_errors_db(p)[2] == pytest.approx(0.6, abs=1e-9)
    # 1 mV at the IF input: 2 uA of residual, 400 ohm to RFOUT, 0.8 mV
    assert chain.leak_per_residual(p) == pytest.approx(0.8)
    # residual 0.25 uA at 90 degrees to 0.1 mV of direct coupling: |0.1 + 0.1j| mV
    leak = chain.lo_dbm(chain.lo_phasor(p, 0.25e-6))
    assert leak == pytest.approx(10 * math.log10((2e-8 / 2 / 50) / 1e-3), abs=1e-6)
    # 0.4053 * 250^2 * 1e-20 / 50 W/Hz
    expected = 10 * math.log10((2 / math.pi) ** 2 * 250 ** 2 * 1e-20 / 50 / 1e-3)
    assert chain.noise_floor_dbm_hz(p) == pytest.approx(expected, abs=1e-9)


def test_search_nulls_an_offset_within_one_lsb(tmp_path):
    p = dict(HAND, offset_mean=-20e-6, offset_sigma=4e-6)
    drawn = leakage.population(p, 2000, seed=3)
    lsb = 0.8e-6 / p["gm3"]
    assert np.max(np.abs(drawn["residual_v"])) <= lsb * (1 + 1e-9)
    # codes above mid-scale null a negative offset; an offset twice the trim reach is not nulled
    assert np.all(drawn["code"] > 128)
    far = leakage.population(dict(HAND, offset_mean=-250e-6), 10, seed=3)
    assert np.all(np.abs(far["residual_v"]) > 40e-3)
    assert leakage.yield_pct(far["leak_dbm"]) == 0.0


def test_garbled_parameter_file_fails(tmp_path):
    path = write(tmp_path, HAND)
    path.write_text(path.read_text().replace("zp_im = 250.0", "zp_im = 25O.0"))
    with pytest.raises(params.ParameterError, match="zp_im is not a number"):
        params.read(path)
    path.write_text("gm3 2e-3\n")
    with pytest.raises(params.ParameterError, match="not 'name = value'"):
        params.read(path)
    with pytest.raises(params.ParameterError, match="given twice"):
        params.read(write(tmp_path, HAND, "kp_re = 0.5\n"))
    with pytest.raises(params.ParameterError, match="unknown parameter"):
        params.read(write(tmp_path, HAND, "gain = 3\n"))


def test_incomplete_or_missing_parameter_file_fails(tmp_path):
    path = write(tmp_path, HAND)
    path.write_text("\n".join(line for line in path.read_text().splitlines()
                              if not line.startswith("sid ")))
    with pytest.raises(params.ParameterError, match="missing sid"):
        params.read(path)
    with pytest.raises(params.ParameterError, match="no such file"):
        params.read(tmp_path / "absent.txt")
    path.write_text(path.read_text() + "\nsid = nan\n")
    with pytest.raises(params.ParameterError, match="sid is nan"):
        params.read(path)
