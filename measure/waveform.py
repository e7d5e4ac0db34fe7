"""Edge, margin and settling measurements."""

import math

import numpy as np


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


def _series_array(time, values, name):
    """Checked series as NumPy arrays."""
    _check_series(time, values, name)
    return np.asarray(time, dtype=float), np.asarray(values, dtype=float)


def _period(time, values, start, frequency, points):
    """One period of the values from start, resampled uniformly."""
    stop = start + 1.0 / frequency
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"tone_fit: the period from {start:.6g} s lies outside the record")
    return np.interp(np.linspace(start, stop, points), time, values)


def _fit_tone(sampled, frequency, degree):
    """Baseline mean and sine + j cosine amplitude of one uniformly sampled period."""
    share = np.linspace(0.0, 1.0, len(sampled))
    scaled = 2.0 * share - 1.0
    phase = 2.0 * math.pi * share
    basis = [scaled ** power for power in range(degree + 1)] + [np.sin(phase), np.cos(phase)]
    matrix = np.stack(basis, axis=1)
    coefficients = np.linalg.lstsq(matrix, sampled, rcond=None)[0]
    baseline = matrix[:, :degree + 1] @ coefficients[:degree + 1]
    return float(np.mean(baseline)), complex(coefficients[-2], coefficients[-1])


def tone_fit(time, values, start, frequency, degree=3, points=2000, subtract=None):
    """Mean baseline and complex amplitude of a tone over one period from start.

    The values are resampled uniformly over the period and fitted by a
    polynomial baseline of the given degree plus a sine and a cosine at the
    frequency, in the phase of the period's start. The amplitude is sine +
    j cosine, so two fits' ratio gives a gain and a phase. With subtract, the
    period from that time is taken away first, point by point, and the mean
    is the two periods' mean.
    """
    time, values = _series_array(time, values, "tone_fit")
    if frequency <= 0:
        raise MeasurementError("tone_fit: the frequency must be positive")
    sampled = _period(time, values, start, frequency, points)
    if subtract is None:
        return _fit_tone(sampled, frequency, degree)
    other = _period(time, values, subtract, frequency, points)
    level = (_fit_tone(sampled, frequency, degree)[0] + _fit_tone(other, frequency, degree)[0]) / 2
    return level, _fit_tone(sampled - other, frequency, degree)[1]


def swing_edges(levels, gains, reference, tolerance):
    """Lowest and highest level reached outward from the reference before the gain leaves its band.

    Each level's gain is compared with the gain at the level nearest the
    reference. Going down and going up from there, the edge is interpolated
    linearly in level where the gain's relative change first passes the
    tolerance; a side without such a level fails.
    """
    if len(levels) != len(gains) or len(levels) < 3:
        raise MeasurementError("swing_edges: need at least three levels, each with a gain")
    for value in list(levels) + list(gains):
        if value is None or not math.isfinite(value):
            raise MeasurementError("swing_edges: a level or gain is not finite")
    if tolerance <= 0:
        raise MeasurementError("swing_edges: the tolerance must be positive")
    order = sorted(range(len(levels)), key=lambda index: levels[index])
    ordered = [levels[index] for index in order]
    if any(right <= left for left, right in zip(ordered, ordered[1:])):
        raise MeasurementError("swing_edges: two levels coincide")
    centre = min(range(len(ordered)), key=lambda index: abs(ordered[index] - reference))
    base = gains[order[centre]]
    if base == 0:
        raise MeasurementError("swing_edges: no gain at the reference level")
    change = [abs(gains[index] / base - 1.0) for index in order]

    def edge(step):
        index = centre
        while 0 <= index + step < len(ordered):
            inner, outer = index, index + step
            if change[outer] > tolerance:
                share = (tolerance - change[inner]) / (change[outer] - change[inner])
                return ordered[inner] + share * (ordered[outer] - ordered[inner])
            index = outer
        side = "lowest" if step < 0 else "highest"
        raise MeasurementError(f"swing_edges: the gain stays within its band at the {side} level")

    return edge(-1), edge(1)


def ready_outside(time, output, ready, supply, low, margin, allowance):
    """Time with READY high while the output lies outside [low, supply - margin].

    READY is high above half of its swing. The first allowance after each exit of
    the output from the window is not counted, nor any time before it. The
    signals are taken as linear between samples.
    """
    time, output = _series_array(time, output, "ready_outside")
    _, ready = _series_array(time, ready, "ready_outside")
    _, supply = _series_array(time, supply, "ready_outside")
    if allowance < 0:
        raise MeasurementError("ready_outside: the allowance is negative")
    if not low < float(np.min(supply)) - margin:
        raise MeasurementError("ready_outside: the window is empty")
    if np.max(ready) - np.min(ready) < np.min(supply) / 2:
        raise MeasurementError("ready_outside: READY never switches")
    half = (np.max(ready) + np.min(ready)) / 2

    # every crossing splits the record into pieces of one state
    points = set(time.tolist())
    for left in range(len(time) - 1):
        right = left + 1
        for first, second, level in ((output[left], output[right], low),
                                     (output[left] - supply[left], output[right] - supply[right], -margin),
                                     (ready[left], ready[right], half)):
            if (first - level) * (second - level) < 0:
                share = (level - first) / (second - first)
                points.add(float(time[left] + share * (time[right] - time[left])))
    edges = np.array(sorted(points))
    middle = (edges[:-1] + edges[1:]) / 2
    out_middle = np.interp(middle, time, output)
    top_middle = np.interp(middle, time, supply) - margin
    outside = (out_middle < low) | (out_middle > top_middle)
    high = np.interp(middle, time, ready) > half

    total = 0.0
    exit_time = None
    for index in range(len(middle)):
        if outside[index] and (index == 0 or not outside[index - 1]):
            exit_time = edges[index]
        if outside[index] and high[index]:
            counted_from = max(edges[index], exit_time + allowance)
            total += max(0.0, edges[index + 1] - counted_from)
    return total
