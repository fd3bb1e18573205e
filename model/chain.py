"""Conversion gain, step error, LO leakage and noise floor of the transmit path"""

import numpy as np

LOAD = 50.0
NOMINAL_STEP_DB = 3.0
STEPS = (3, 2, 1, 0)


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def quad_to_output(p):
    """Sideband at RFOUT per ampere of IF branch current: the quad's sideband currents
    into each side of the combiner, each through its transimpedance to RFOUT, and the
    buffer's gain under the quad's carrier currents."""
    into_p = complex(p["kp_re"], p["kp_im"])
    into_n = complex(p["kn_re"], p["kn_im"])
    small = complex(p["zp_re"], p["zp_im"]) * into_p + complex(p["zn_re"], p["zn_im"]) * into_n
    return p["buffer_factor"] * small


def switching_factor(p):
    """Differential sideband current of the quad per ampere of IF branch current."""
    return abs(complex(p["kp_re"], p["kp_im"]) - complex(p["kn_re"], p["kn_im"]))


def output_per_source(p, step):
    """Sideband voltage at RFOUT per volt of IF source: gm, quad, combiner and buffer."""
    return p[f"gm{step}"] * abs(quad_to_output(p))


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
    upconverted = abs(quad_to_output(p)) ** 2 * p["sid"]
    return float(dbm((upconverted + p["sout"]) / LOAD))
