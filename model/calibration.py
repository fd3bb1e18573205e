"""Calibration plant model"""

import numpy as np

# currents in the DAC's unit I_u: one LSB of the 8-bit code is 2 I_u; each
# gain step has its own branch DC offset, set by the ladder's DC

CODES = 256
MID_SCALE = 128
SEARCH_STEP = 4          # one 7-bit search step, trim = 2c: 4 I_u
STEPS = 4                # gain steps 0 (lowest) to 3 (highest)


def dac_current(code, half):
    """I_a - I_b of the trim DAC, offset binary."""
    return 2 * code - 2 * half - 254


def branch_error(offset, code, half):
    """Differential branch current: the step's offset plus the DAC's."""
    return offset + dac_current(code, half)


def target_code(offset):
    """The 8-bit code that nulls the offset in operation (half = 0)."""
    return (254 - offset) / 2


def residual_lsb(offset, code):
    """Branch error left by a code in operation, in LSB."""
    return branch_error(offset, code, 0) / 2


def search_target(offset, comparator_offset, swap):
    """Real-valued 7-bit code at which one search's comparator input crosses zero.

    During a search trim = 2c and half = 1, so the DAC gives 4c - 256. The
    direct search settles where the error equals the comparator offset, the
    swapped one where it equals minus the offset; a SAR that keeps a bit on
    'go up' ends on the last code below the crossing.
    """
    sign = -1 if swap else 1
    return (256 + sign * comparator_offset - offset) / SEARCH_STEP


def noiseless_code(offset, comparator_offset):
    """c1 + c2 that a noiseless comparator gives: each search ends below its crossing."""
    codes = [int(np.clip(np.ceil(search_target(offset, comparator_offset, swap)) - 1, 0, 127))
             for swap in (0, 1)]
    return sum(codes)


def reach(comparator_offset_max):
    """Offsets whose two searches both stay inside codes 0 to 127."""
    limit = 256 - comparator_offset_max
    return -limit, limit


class Comparator:
    """Comparator with a fixed offset and Gaussian noise from a fixed seed."""

    def __init__(self, offset, noise, seed):
        self.offset = offset
        self.noise = noise
        self.rng = np.random.default_rng(seed)

    def decide(self, x):
        """1 when x plus offset and noise is above zero."""
        return int(x + self.offset + self.noise * self.rng.standard_normal() > 0)


class Plant:
    """Branches of every step, the DAC, the sense and the comparator."""

    def __init__(self, offsets, comparator):
        self.offsets = list(offsets)
        self.comparator = comparator

    def sense(self, error, swap):
        """Direct sense: cmp = 1 asks for a higher code. Swapped: reversed."""
        return error if swap else -error

    def strobe(self, trim, half, swap, gsel):
        """The comparator's answer to one strobe."""
        error = branch_error(self.offsets[gsel], trim, half)
        return self.comparator.decide(self.sense(error, swap))


def draw_case(seed, comparator_offset_max, noise):
    """One case: an offset per step inside the reach, a comparator offset."""
    rng = np.random.default_rng(seed)
    comparator_offset = rng.uniform(-comparator_offset_max, comparator_offset_max)
    low, high = reach(comparator_offset_max)
    offsets = rng.uniform(low, high, STEPS)
    comparator = Comparator(comparator_offset, noise, seed)
    return Plant(offsets, comparator)
