"""Calibrated LO leakage over a mismatch population"""

import numpy as np

from model import chain

BITS = 8
SEARCH_BITS = 7
MID_SCALE = 128
FIRST_TRIAL = 64
LIMIT_DBM = -45.0


def trim_current(codes, weights):
    """Change of the branch offset at each code, from the bit weights of each draw."""
    codes = np.asarray(codes)
    bits = (codes[:, None] >> np.arange(BITS)) & 1
    return np.sum(bits * weights, axis=1)


def search(offset, weights, half):
    """Seven-bit search at even codes with the half cell moved to b, as the logic runs it;
    keeps a trial bit while the offset is not yet overturned."""
    count = len(offset)
    sign = np.sign(np.sum(weights, axis=1))
    at_mid = trim_current(np.full(count, MID_SCALE), weights)
    code = np.full(count, FIRST_TRIAL)
    for index in range(SEARCH_BITS - 1, -1, -1):
        bit = 1 << index
        seen = offset + trim_current(2 * code, weights) - at_mid + half
        keep = sign * seen < 0
        code = np.where(keep, code, code & ~bit)
        if index:
            code = code | (bit >> 1)
    return code


def draw(p, count, seed):
    """Offsets, trim bits, half cells and direct couplings of a population."""
    rng = np.random.default_rng(seed)
    offset = rng.normal(p["offset_mean"], p["offset_sigma"], count)
    gain = 1 + rng.normal(0, p["trim_gain_sigma"], count)
    weights = np.stack([gain * p[f"w{k}"] + rng.normal(0, p[f"w{k}_sigma"], count)
                        for k in range(BITS)], axis=1)
    half = gain * p["half"] + rng.normal(0, p["half_sigma"], count)
    direct = (complex(p["vd_re"], p["vd_im"]) + rng.normal(0, p["vd_sigma_re"], count)
              + 1j * rng.normal(0, p["vd_sigma_im"], count))
    return offset, weights, half, direct


def population(p, count, seed):
    """Residual (V at the IF input, highest step) and LO leakage (dBm) of each draw.

    The sense and comparator offsets are taken as cancelled by the swap: the direct and
    the swapped searches then find one code, and the stored code is twice it."""
    offset, weights, half, direct = draw(p, count, seed)
    code = 2 * search(offset, weights, half)
    at_mid = trim_current(np.full(count, MID_SCALE), weights)
    residual = offset + trim_current(code, weights) - at_mid
    leak = chain.lo_dbm(chain.lo_phasor(p, residual, direct))
    return {
        "offset_v": offset / p["gm3"],
        "code": code,
        "residual_v": residual / p["gm3"],
        "leak_dbm": leak,
    }


def yield_pct(leak_dbm, limit_dbm=LIMIT_DBM):
    """Share of the population whose LO leakage meets the limit."""
    return 100.0 * float(np.mean(np.asarray(leak_dbm) <= limit_dbm))
