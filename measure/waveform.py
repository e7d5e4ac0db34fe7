"""Edge, margin and settling measurements."""

import math


class MeasurementError(ValueError):
    """A measurement found no answer in its data."""


def _check_series(x, y, name):
    if len(x) != len(y):
        raise MeasurementError(f"{name}: {len(x)} abscissae but {len(y)} values")
    if len(x) < 2:
        raise MeasurementError(f"{name}: fewer than two points")
    for value in list(x) + list(y):
        if not math.isfinite(value):
            raise MeasurementError(f"{name}: a value is not finite")
    for left, right in zip(x, x[1:]):
        if right <= left:
            raise MeasurementError(f"{name}: abscissae do not rise")


def _crossing_log(f0, g0, f1, g1, level):
    """Frequency where a straight line in log f crosses the level."""
    share = (level - g0) / (g1 - g0)
    return 10 ** (math.log10(f0) + share * (math.log10(f1) - math.log10(f0)))


def value_at_log(frequency, values, target):
    """Value interpolated in log frequency."""
    _check_series(frequency, values, "value_at_log")
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasurementError(f"{target} Hz lies outside the sweep")
    for index in range(len(frequency) - 1):
        f0, f1 = frequency[index], frequency[index + 1]
        if f0 <= target <= f1:
            share = (math.log10(target) - math.log10(f0)) / (math.log10(f1) - math.log10(f0))
            return values[index] + share * (values[index + 1] - values[index])
    raise MeasurementError(f"{target} Hz not bracketed")


def band_edges(frequency, gain_db, midband_hz):
    """Midband gain and the -3 dB edges found outward from the midband.

    The lower edge is searched downward from the midband, so a second
    crossing far below it (a microhertz edge next to a DC notch) cannot be
    taken for it.
    """
    _check_series(frequency, gain_db, "band_edges")
    if frequency[0] <= 0:
        raise MeasurementError("band_edges: frequency must be positive")
    midband = value_at_log(frequency, gain_db, midband_hz)
    level = midband - 3.0
    start = max(index for index, f in enumerate(frequency) if f <= midband_hz)

    lower = None
    for index in range(start, 0, -1):
        if gain_db[index - 1] < level <= gain_db[index]:
            lower = _crossing_log(frequency[index - 1], gain_db[index - 1],
                                  frequency[index], gain_db[index], level)
            break
    if lower is None:
        raise MeasurementError("no lower -3 dB crossing below the midband")

    upper = None
    for index in range(start, len(frequency) - 1):
        if gain_db[index] >= level > gain_db[index + 1]:
            upper = _crossing_log(frequency[index], gain_db[index],
                                  frequency[index + 1], gain_db[index + 1], level)
            break
    if upper is None:
        raise MeasurementError("no upper -3 dB crossing above the midband")

    return midband, lower, upper


def phase_margin(frequency, loop_db, loop_phase_deg):
    """Phase margin at the first unity-gain crossing of a return ratio.

    The phase is unwrapped from the first point and must start within
    90 degrees of zero, as a return ratio of negative feedback does.
    """
    _check_series(frequency, loop_db, "phase_margin")
    _check_series(frequency, loop_phase_deg, "phase_margin")
    phase = [loop_phase_deg[0]]
    for value in loop_phase_deg[1:]:
        step = value - phase[-1]
        step -= 360.0 * round(step / 360.0)
        phase.append(phase[-1] + step)
    if abs(phase[0]) > 90.0:
        raise MeasurementError(f"loop phase starts at {phase[0]:.1f} deg, not near 0")
    if loop_db[0] <= 0:
        raise MeasurementError("loop gain starts below unity")
    for index in range(len(frequency) - 1):
        if loop_db[index] >= 0 > loop_db[index + 1]:
            share = loop_db[index] / (loop_db[index] - loop_db[index + 1])
            crossing = phase[index] + share * (phase[index + 1] - phase[index])
            return 180.0 + crossing
    raise MeasurementError("loop gain never falls through unity")


def settle_time(time, values, start, band, reference_time):
    """Time after start until the values stay within band of their value at reference_time."""
    _check_series(time, values, "settle_time")
    if band <= 0:
        raise MeasurementError("settle_time: band must be positive")
    if not time[0] <= start < reference_time <= time[-1]:
        raise MeasurementError("settle_time: start and reference lie outside the record")
    reference = None
    for index in range(len(time) - 1):
        if time[index] <= reference_time <= time[index + 1]:
            span = time[index + 1] - time[index]
            share = (reference_time - time[index]) / span
            reference = values[index] + share * (values[index + 1] - values[index])
            break
    last_outside = start
    for index in range(len(time)):
        if time[index] < start or time[index] > reference_time:
            continue
        if abs(values[index] - reference) > band:
            last_outside = time[index + 1] if index + 1 < len(time) else time[index]
    return last_outside - start


def value_at_time(time, values, moment):
    """Value interpolated linearly in time."""
    _check_series(time, values, "value_at_time")
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"value_at_time: {moment} s lies outside the record")
    for index in range(len(time) - 1):
        if time[index] <= moment <= time[index + 1]:
            share = (moment - time[index]) / (time[index + 1] - time[index])
            return values[index] + share * (values[index + 1] - values[index])
    raise MeasurementError(f"value_at_time: {moment} s not bracketed")


def crossings(time, values, level, rising):
    """Times at which the values pass the level, rising or falling, interpolated linearly."""
    _check_series(time, values, "crossings")
    found = []
    for index in range(len(time) - 1):
        left, right = values[index], values[index + 1]
        if (left < level <= right) if rising else (left >= level > right):
            share = (level - left) / (right - left)
            found.append(time[index] + share * (time[index + 1] - time[index]))
    return found


def gain_error(time, output, reference, differential, stored, moment, gain, least):
    """Error of an output against gain times its input's change, in percent.

    The output is read against its reference at moment, and the input's
    change runs from its value at stored to its value at moment.
    """
    step = value_at_time(time, differential, moment) - value_at_time(time, differential, stored)
    if not abs(step) >= least:
        raise MeasurementError(f"gain_error: the input changes by {step:.3g}, less than {least:.3g}")
    swing = value_at_time(time, output, moment) - value_at_time(time, reference, moment)
    return 100.0 * abs(swing / (gain * step) - 1.0)


def window_time(time, values, start, low, high):
    """Time after start until the values stay within [low, high] to the end of the record."""
    _check_series(time, values, "window_time")
    if not low < high:
        raise MeasurementError("window_time: the window is empty")
    if not time[0] <= start < time[-1]:
        raise MeasurementError("window_time: start lies outside the record")
    if not low <= values[-1] <= high:
        raise MeasurementError("window_time: the values end outside the window")
    last_outside = start
    for index in range(len(time) - 1):
        if time[index] < start:
            continue
        if not low <= values[index] <= high:
            last_outside = time[index + 1]
    return last_outside - start


def tail_mean(time, values, span):
    """Time-weighted mean of the values over the last span of the record."""
    _check_series(time, values, "tail_mean")
    start = time[-1] - span
    if span <= 0 or start < time[0]:
        raise MeasurementError("tail_mean: the span does not fit in the record")
    area = 0.0
    for index in range(len(time) - 1):
        left, right = time[index], time[index + 1]
        if right <= start:
            continue
        low_value, high_value = values[index], values[index + 1]
        if left < start:
            share = (start - left) / (right - left)
            low_value += share * (high_value - low_value)
            left = start
        area += (right - left) * (low_value + high_value) / 2
    return area / span


def worst(figures):
    """The largest of several figures, each of which must be present."""
    figures = list(figures)
    if not figures:
        raise MeasurementError("worst: no figures")
    for value in figures:
        if value is None or not math.isfinite(value):
            raise MeasurementError("worst: a figure is missing")
    return max(figures)
