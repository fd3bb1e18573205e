"""Calibration plant model: DAC, targets and the noiseless searches"""

import numpy as np

from model import calibration as cal


def test_dac_known_answer():
    assert cal.dac_current(128, 1) == 0
    assert cal.dac_current(255, 0) == 256
    assert cal.dac_current(0, 0) == -254
    assert cal.dac_current(129, 0) - cal.dac_current(128, 0) == 2


def test_target_nulls_offset():
    for offset in (-200.0, -3.0, 0.0, 17.5, 240.0):
        assert cal.branch_error(offset, cal.target_code(offset), 0) == 0


def test_noiseless_searches_within_one_lsb():
    rng = np.random.default_rng(3)
    for _ in range(500):
        e = rng.uniform(-12, 12)
        offset = rng.uniform(*cal.reach(12))
        code = cal.noiseless_code(offset, e)
        assert abs(cal.residual_lsb(offset, code)) <= 1


def test_sense_sign_and_comparator():
    plant = cal.Plant([10.0] * 4, cal.Comparator(0.0, 0.0, 1))
    # error +10 I_u at mid-scale: the direct search must go down, the swapped one up
    assert plant.strobe(128, 1, 0, 3) == 0
    assert plant.strobe(128, 1, 1, 3) == 1
