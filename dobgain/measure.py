"""Measurements on simulated waveforms"""

from typing import NamedTuple

import numpy as np

# DFT points per period of the highest frequency present
SAMPLES_PER_PERIOD = 32

# Linear interpolation over a simulator step h scales a tone by about
# 1 - (pi f h)^2 / 3, so a step over a twentieth of its period (0.07 dB low) is refused.
STEPS_PER_PERIOD = 20

# coherence tolerance, in bins
BIN_TOLERANCE = 1e-6

HALF_POWER_DB = 10 * np.log10(2)


class MeasurementError(ValueError):
    """A measurement that cannot be made on the data given."""


class Tone(NamedTuple):
    frequency: float
    amplitude: float
    power_dbm: float


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def available_power_dbm(amplitude, resistance=50.0):
    """Available power of a source of open-circuit peak amplitude and resistance."""
    return dbm(amplitude**2 / (8 * resistance))


def source_amplitude(power_dbm, resistance=50.0):
    """Open-circuit peak amplitude of a source with that available power."""
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (np.asarray(power_dbm) / 10))


def waveform(time, value):
    """Time and value as equal 1-D float arrays of two points or more, all finite."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds NaN or infinity")
    return time, value


def tone_power(time, value, start, length, frequencies, load=50.0, content=None):
    """Peak amplitude and power into the load of each tone in a coherent window.

    The window [start, start + length) must hold a whole number of periods of
    every frequency. The waveform is resampled uniformly by linear interpolation,
    fast enough for the highest frequency present (content, by default the
    highest frequency measured).
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if length <= 0 or np.any(frequencies <= 0):
        raise MeasurementError("window length and frequencies must be positive")

    # check the bins are whole
    bins = frequencies * length
    for frequency, count in zip(frequencies, bins):
        if abs(count - round(count)) > BIN_TOLERANCE:
            raise MeasurementError(
                f"{frequency:g} Hz is {count:.6g} periods of the {length:g} s window, "
                "not a whole number")
    whole = np.round(bins).astype(np.int64)

    # place uniform instants in the data
    highest = max(frequencies.max(), content or 0)
    points = SAMPLES_PER_PERIOD * int(np.ceil(highest * length))
    instants = start + length * np.arange(points) / points
    if time[0] > instants[0] or time[-1] < instants[-1]:
        raise MeasurementError(
            f"window {start:g} s to {start + length:g} s is not covered by data "
            f"from {time[0]:g} s to {time[-1]:g} s")

    # check the simulator steps
    first = max(np.searchsorted(time, instants[0], side="right") - 1, 0)
    last = np.searchsorted(time, instants[-1], side="left")
    longest = np.diff(time[first:last + 1]).max()
    limit = 1 / (STEPS_PER_PERIOD * frequencies.max())
    if longest > limit:
        raise MeasurementError(
            f"simulator step {longest:g} s in the window is longer than {limit:g} s "
            f"(1/{STEPS_PER_PERIOD} of the period at {frequencies.max():g} Hz)")

    # take the DFT at each bin
    samples = np.interp(instants, time, value)
    index = np.arange(points, dtype=np.int64)
    tones = []
    for frequency, count in zip(frequencies, whole):
        phase = 2 * np.pi * ((count * index) % points) / points
        amplitude = 2 / points * abs(np.sum(samples * np.exp(-1j * phase)))
        if amplitude == 0:
            raise MeasurementError(f"no signal at {frequency:g} Hz")
        power = float(dbm(amplitude**2 / (2 * load)))
        tones.append(Tone(float(frequency), float(amplitude), power))
    return tones


def period_means(time, value, start, length, period):
    """Mean of the waveform over each whole period in the window [start, start + length).

    Averaging over the carrier period leaves the slow envelope, for example a branch
    current's IF swing with its LO-rate ripple removed.
    """
    time, value = waveform(time, value)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    if length <= 0 or period <= 0:
        raise MeasurementError("window length and period must be positive")

    # check the periods are whole
    count = length / period
    if abs(count - round(count)) > BIN_TOLERANCE:
        raise MeasurementError(
            f"the {length:g} s window is {count:.6g} periods of {period:g} s, not a whole number")
    count = int(round(count))
    if time[0] > start or time[-1] < start + length:
        raise MeasurementError(
            f"window {start:g} s to {start + length:g} s is not covered by data "
            f"from {time[0]:g} s to {time[-1]:g} s")

    # check the simulator steps
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = np.searchsorted(time, start + length, side="left")
    longest = np.diff(time[first:last + 1]).max()
    if longest > period / STEPS_PER_PERIOD:
        raise MeasurementError(
            f"simulator step {longest:g} s in the window is longer than "
            f"{period / STEPS_PER_PERIOD:g} s (1/{STEPS_PER_PERIOD} of the period)")

    # average each period, sampled at the middle of each slice
    instants = start + period * (np.arange(count * SAMPLES_PER_PERIOD) + 0.5) / SAMPLES_PER_PERIOD
    samples = np.interp(instants, time, value)
    return samples.reshape(count, SAMPLES_PER_PERIOD).mean(axis=1)


def first_rise(time, value, fraction=0.5):
    """Time of the first rising crossing of a fraction of the waveform's last value,
    interpolated between samples; a waveform that never rises through it is an error."""
    time, value = waveform(time, value)
    level = fraction * value[-1]
    if value[-1] <= 0:
        raise MeasurementError("the waveform ends at or below zero, so it never rose")
    above = value >= level
    if above[0]:
        raise MeasurementError("the waveform starts above the crossing level")
    index = int(np.argmax(above))
    if not above[index]:
        raise MeasurementError("no rising crossing")
    t0, t1 = time[index - 1], time[index]
    v0, v1 = value[index - 1], value[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def conversion_gain_db(output_dbm, available_input_dbm):
    """Output sideband power over available IF power."""
    return output_dbm - available_input_dbm


def bandwidth_3db(frequency, response, reference=10e6):
    """First frequency above the reference where the magnitude is 3.0103 dB down.

    The reference level is interpolated at the reference frequency, and the
    crossing is interpolated in dB against log frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(response))
    if frequency.shape != magnitude.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise MeasurementError(
            "frequency and response must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude))):
        raise MeasurementError("response holds NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and increasing")
    if np.any(magnitude == 0):
        raise MeasurementError("response is zero at some frequency")
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasurementError(
            f"reference {reference:g} Hz is outside the sweep "
            f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")

    # find the reference level
    log_frequency = np.log10(frequency)
    level = 20 * np.log10(magnitude)
    reference_level = np.interp(np.log10(reference), log_frequency, level)
    limit = reference_level - HALF_POWER_DB

    # find the first point below
    below = np.flatnonzero((frequency > reference) & (level <= limit))
    if not len(below):
        raise MeasurementError(
            f"response never falls {HALF_POWER_DB:.4f} dB below its level at "
            f"{reference:g} Hz up to {frequency[-1]:g} Hz")
    upper = below[0]
    if frequency[upper - 1] > reference:
        lower_log_frequency, lower_level = log_frequency[upper - 1], level[upper - 1]
    else:
        lower_log_frequency, lower_level = np.log10(reference), reference_level

    # interpolate in log frequency
    fraction = (lower_level - limit) / (lower_level - level[upper])
    return 10 ** (lower_log_frequency + fraction * (log_frequency[upper] - lower_log_frequency))


def gain_at_output(input_dbm, output_dbm, target_dbm):
    """Gain interpolated at a target output power from several drive levels."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.shape != output_dbm.shape or input_dbm.ndim != 1 or len(input_dbm) < 2:
        raise MeasurementError("input and output powers must be equal lists of two levels or more")
    if not (np.all(np.isfinite(input_dbm)) and np.all(np.isfinite(output_dbm))):
        raise MeasurementError("powers hold NaN or infinity")

    # sort by drive
    order = np.argsort(input_dbm)
    input_dbm, output_dbm = input_dbm[order], output_dbm[order]
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError("two levels share one input power")

    # check the output rises
    if np.any(np.diff(output_dbm) <= 0):
        raise MeasurementError(
            f"output power {list(output_dbm)} dBm does not rise with input {list(input_dbm)} dBm")
    if not output_dbm[0] <= target_dbm <= output_dbm[-1]:
        raise MeasurementError(
            f"target {target_dbm:g} dBm is outside the measured output range "
            f"{output_dbm[0]:.3f} dBm to {output_dbm[-1]:.3f} dBm")
    return float(np.interp(target_dbm, output_dbm, output_dbm - input_dbm))


def compression_db(input_dbm, output_dbm, small_signal_gain_db, target_dbm=-18.0):
    """Small-signal gain minus the gain at the target output power."""
    return small_signal_gain_db - gain_at_output(input_dbm, output_dbm, target_dbm)


def step_differences(gains_db):
    """Adjacent step differences, highest step first: g3 - g2, g2 - g1, g1 - g0."""
    gains_db = np.asarray(gains_db, dtype=float)
    if gains_db.ndim != 1 or len(gains_db) < 2:
        raise MeasurementError("step differences need two gains or more")
    return [float(step) for step in np.diff(gains_db)[::-1]]


def worst_step(steps_db, nominal_db=3.0):
    """The step furthest from the nominal step, in either direction."""
    steps_db = np.asarray(steps_db, dtype=float)
    if steps_db.ndim != 1 or not len(steps_db):
        raise MeasurementError("no steps to judge")
    return float(steps_db[np.argmax(np.abs(steps_db - nominal_db))])


def spread_pct(values):
    """(largest - smallest) / smallest, in percent."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values):
        raise MeasurementError("no values to spread")
    if values.min() <= 0:
        raise MeasurementError(f"spread of {list(values)} needs positive values")
    return float((values.max() - values.min()) / values.min() * 100)


def oip3_dbm(fundamentals_dbm, intermodulation_dbm):
    """Output third-order intercept from the weaker fundamental and the worse IM3."""
    if not len(fundamentals_dbm) or not len(intermodulation_dbm):
        raise MeasurementError("OIP3 needs fundamentals and intermodulation products")
    fundamental = min(fundamentals_dbm)
    intermodulation = max(intermodulation_dbm)
    return fundamental + (fundamental - intermodulation) / 2
