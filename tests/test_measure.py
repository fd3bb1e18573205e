"""Measurement tests"""

import numpy as np
import pytest

from dobgain.measure import (
    first_rise,
    MeasurementError,
    available_power_dbm,
    bandwidth_3db,
    compression_db,
    conversion_gain_db,
    dbm,
    gain_at_output,
    oip3_dbm,
    period_means,
    source_amplitude,
    spread_pct,
    step_differences,
    tone_power,
    worst_step,
)

LO = 2.43e9
IF = 10e6
WINDOW = 100e-9


def uneven_time(end, shortest=2e-12, longest=8e-12, seed=1):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(end / shortest))
    time = np.concatenate([[0], np.cumsum(steps)])
    return time[time <= end + longest]


def mixer_output(time):
    return (0.2
            + 0.05 * np.cos(2 * np.pi * (LO + IF) * time + 0.3)
            + 0.002 * np.sin(2 * np.pi * LO * time)
            + 0.01 * np.cos(2 * np.pi * (LO - IF) * time - 1.0)
            + 0.03 * np.cos(2 * np.pi * IF * time))


def single_pole(frequency, corner, high_pass=None):
    response = 0.3 / (1 + 1j * frequency / corner)
    if high_pass:
        response *= (1j * frequency / high_pass) / (1 + 1j * frequency / high_pass)
    return response


def test_dbm():
    assert dbm(1e-3) == pytest.approx(0)
    assert dbm(10e-3) == pytest.approx(10)


def test_tone_power_on_uneven_grid():
    time = uneven_time(130e-9)
    sideband, carrier, image = tone_power(time, mixer_output(time), 20e-9, WINDOW,
                                          [LO + IF, LO, LO - IF])
    assert sideband.amplitude == pytest.approx(0.05, rel=2e-3)
    assert carrier.amplitude == pytest.approx(0.002, rel=2e-3)
    assert image.amplitude == pytest.approx(0.01, rel=2e-3)

    # 50 mV peak into 50 ohm is 25 uW
    assert sideband.power_dbm == pytest.approx(10 * np.log10(25e-6 / 1e-3), abs=0.02)
    (doubled,) = tone_power(time, mixer_output(time), 20e-9, WINDOW, [LO + IF], load=100.0)
    assert doubled.power_dbm == pytest.approx(sideband.power_dbm - 10 * np.log10(2), abs=1e-9)


def test_tone_power_several_periods():
    time = uneven_time(430e-9, 4e-12, 12e-12)
    (tone,) = tone_power(time, mixer_output(time), 25e-9, 4 * WINDOW, [IF], content=LO + IF)
    assert tone.amplitude == pytest.approx(0.03, rel=1e-4)


def test_tone_power_needs_whole_bins():
    time = uneven_time(130e-9)
    with pytest.raises(MeasurementError, match="not a whole number"):
        tone_power(time, mixer_output(time), 20e-9, WINDOW, [LO + IF / 2])


def test_tone_power_needs_covered_window():
    time = uneven_time(130e-9)
    with pytest.raises(MeasurementError, match="not covered"):
        tone_power(time, mixer_output(time), 40e-9, WINDOW, [LO + IF])
    with pytest.raises(MeasurementError, match="not covered"):
        tone_power(time + 1e-9, mixer_output(time), 0.5e-9, WINDOW, [LO + IF])


def test_tone_power_refuses_coarse_steps():
    time = uneven_time(130e-9, 20e-12, 30e-12)
    with pytest.raises(MeasurementError, match="simulator step"):
        tone_power(time, mixer_output(time), 20e-9, WINDOW, [LO + IF])


def test_tone_power_refuses_nan():
    time = uneven_time(130e-9)
    value = mixer_output(time)
    value[1000] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        tone_power(time, value, 20e-9, WINDOW, [LO + IF])


def test_conversion_gain():
    # 30 mV out of 100 mV open circuit is 4 (0.3)^2
    output = dbm(0.03**2 / (2 * 50))
    gain = conversion_gain_db(output, available_power_dbm(0.1, 50))
    assert gain == pytest.approx(10 * np.log10(4 * 0.3**2), abs=1e-9)


def test_available_power():
    assert available_power_dbm(1.0, 50) == pytest.approx(10 * np.log10(2.5))
    assert source_amplitude(available_power_dbm(0.189, 50), 50) == pytest.approx(0.189)


def test_bandwidth_single_pole():
    frequency = np.logspace(6, 10, 201)
    expected = 150e6 * np.sqrt(1 + 2 * (10e6 / 150e6) ** 2)
    measured = bandwidth_3db(frequency, single_pole(frequency, 150e6))
    assert measured == pytest.approx(expected, rel=2e-3)


def test_bandwidth_ignores_low_edge():
    # the high-pass corner at 2 MHz is also 3 dB down, below the reference
    frequency = np.logspace(5, 10, 251)
    response = single_pole(frequency, 150e6, high_pass=2e6)
    dense = np.logspace(7, 9, 200001)
    reference = abs(single_pole(np.array([10e6]), 150e6, high_pass=2e6))[0]
    level = abs(single_pole(dense, 150e6, high_pass=2e6)) / reference
    expected = dense[np.argmax(level <= np.sqrt(0.5))]
    assert bandwidth_3db(frequency, response) == pytest.approx(expected, rel=2e-3)


def test_bandwidth_needs_a_fall():
    frequency = np.logspace(6, 9, 61)
    with pytest.raises(MeasurementError, match="never falls"):
        bandwidth_3db(frequency, single_pole(frequency, 5e9))
    with pytest.raises(MeasurementError, match="outside the sweep"):
        bandwidth_3db(frequency[30:], single_pole(frequency[30:], 150e6))


def test_compression():
    # small-signal gain -5 dB, -5.3 dB at -19.3 dBm and -5.8 dB at -17.8 dBm out
    inputs = [-40.0, -14.0, -12.0]
    outputs = [-45.0, -19.3, -17.8]
    expected = -5.3 + (1.3 / 1.5) * -0.5
    assert gain_at_output(inputs, outputs, -18.0) == pytest.approx(expected)
    assert compression_db(inputs, outputs, -5.0) == pytest.approx(-5.0 - expected)
    assert compression_db(inputs[::-1], outputs[::-1], -5.0) == pytest.approx(-5.0 - expected)


def test_compression_needs_target_in_range():
    with pytest.raises(MeasurementError, match="outside the measured output range"):
        compression_db([-40.0, -20.0], [-45.0, -25.2], -5.0)
    with pytest.raises(MeasurementError, match="does not rise"):
        compression_db([-40.0, -14.0, -12.0], [-45.0, -17.0, -17.5], -5.0)


def test_step_differences_highest_first():
    steps = step_differences([-14.2, -11.0, -8.1, -5.0])
    assert steps == pytest.approx([3.1, 2.9, 3.2])


def test_worst_step_in_both_orders():
    assert worst_step([2.5, 3.4]) == 2.5
    assert worst_step([3.4, 2.5]) == 2.5
    assert worst_step([3.7, 2.5, 3.1]) == 3.7
    assert worst_step([3.1, 2.5, 3.7]) == 3.7


def test_spread():
    assert spread_pct([100.0, 80.0, 120.0, 90.0]) == pytest.approx(50.0)
    assert spread_pct([90.0, 120.0, 80.0, 100.0]) == pytest.approx(50.0)
    with pytest.raises(MeasurementError, match="positive"):
        spread_pct([100.0, 0.0])


def test_oip3_takes_weaker_fundamental_and_worse_product():
    assert oip3_dbm([-20.0, -21.0], [-60.0, -58.0]) == pytest.approx(-21.0 + 37.0 / 2)
    assert oip3_dbm([-21.0, -20.0], [-58.0, -60.0]) == pytest.approx(-21.0 + 37.0 / 2)


def test_period_means_remove_the_carrier():
    # 300 uA with a 50 uA IF swing and 2 f_LO ripple: the LO-period means follow the IF
    time = uneven_time(120e-9)
    current = 300e-6 + 50e-6 * np.sin(2 * np.pi * IF * time) + 1e-4 * np.cos(4 * np.pi * LO * time)
    means = period_means(time, current, 10e-9, WINDOW, 1 / LO)
    assert len(means) == 243
    assert means.max() == pytest.approx(350e-6, abs=0.2e-6)
    assert means.min() == pytest.approx(250e-6, abs=0.2e-6)


def test_period_means_of_a_ramp():
    time = uneven_time(120e-9)
    means = period_means(time, 1e6 * time, 10e-9, WINDOW, WINDOW / 2)
    assert means == pytest.approx([0.035, 0.085], abs=1e-6)


@pytest.mark.parametrize("start, length, period, message", [
    (10e-9, WINDOW, 0.3e-9, "not a whole number"),
    (50e-9, WINDOW, 1 / LO, "not covered"),
    (10e-9, WINDOW, -1e-9, "must be positive"),
])
def test_period_means_refuse(start, length, period, message):
    time = uneven_time(120e-9)
    with pytest.raises(MeasurementError, match=message):
        period_means(time, np.ones_like(time), start, length, period)


def test_period_means_refuse_coarse_steps():
    time = np.linspace(0, 120e-9, 1201)
    with pytest.raises(MeasurementError, match="simulator step"):
        period_means(time, np.ones_like(time), 10e-9, WINDOW, 1 / LO)


def test_first_rise_interpolates():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    value = np.array([0.0, 0.0, 0.4, 1.8, 1.8])
    # half of 1.8 V is 0.9 V, between 2 and 3 ns
    assert first_rise(time, value) == pytest.approx(2e-9 + (0.9 - 0.4) / 1.4 * 1e-9)


def test_first_rise_takes_the_first_of_two():
    time = np.linspace(0, 10e-9, 11)
    value = np.array([0, 1.8, 1.8, 0, 0, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
    assert first_rise(time, value) == pytest.approx(0.5e-9)


@pytest.mark.parametrize("value", [[0, 0, 0, 0], [1.8, 1.8, 1.8, 1.8], [0, 0.1, float("nan"), 1.8]])
def test_first_rise_refuses_a_waveform_without_one(value):
    with pytest.raises(MeasurementError):
        first_rise(np.array([0, 1e-9, 2e-9, 3e-9]), np.array(value, dtype=float))
