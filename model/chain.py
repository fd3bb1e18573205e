"""Conversion gain, step error, LO leakage and noise floor of the transmit path"""

import numpy as np

LOAD = 50.0
NOMINAL_STEP_DB = 3.0
STEPS = (3, 2, 1, 0)


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def output_per_source(p, step):
    """Sideband voltage at RFOUT per volt of IF source: gm, quad, combiner and buffer."""
    return p[f"gm{step}"] * p["kq"] * p["zt"]


def conversion_gain_db(p, step=3):
    """Sideband power into 50 ohm over available IF power: G = 4 (v_out / v_s)^2."""
    return float(20 * np.log10(2 * output_per_source(p, step)))


def steps_db(p):
    """Adjacent steps, highest first: G3 - G2, G2 - G1, G1 - G0."""
    gains = [conversion_gain_db(p, step) for step in STEPS]
    return [high - low for high, low in zip(gains, gains[1:])]


def step_errors_db(p):
    """Each adjacent step against 3.0 dB."""
    return [step - NOMINAL_STEP_DB for step in steps_db(p)]


def lo_phasor(p, residual, direct=None):
    """LO at RFOUT: the residual branch offset (A) and the direct coupling, added
    coherently as phasors (V peak)."""
    if direct is None:
        direct = complex(p["vd_re"], p["vd_im"])
    return complex(p["klo_re"], p["klo_im"]) * np.asarray(residual) + direct


def lo_dbm(phasor):
    """Power of an LO phasor into 50 ohm."""
    return dbm(np.abs(phasor) ** 2 / (2 * LOAD))


def leak_per_residual(p):
    """LO at RFOUT per volt of residual offset referred to the IF input, highest step (V/V)."""
    return abs(complex(p["klo_re"], p["klo_im"])) * p["gm3"]


def noise_floor_dbm_hz(p):
    """Output noise at 2.44 GHz: the branch current noise at 10 MHz moved up by the quad
    into the combiner and buffer, plus the static output noise of the buffer side.
    An estimate from .noise: ngspice has no periodic noise analysis."""
    upconverted = p["kq"] ** 2 * p["zt"] ** 2 * p["sid"]
    return float(dbm((upconverted + p["sout"]) / LOAD))
