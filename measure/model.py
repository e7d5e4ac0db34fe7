"""Fits of the channel model's parameters, and its distortion."""

from typing import NamedTuple

import numpy as np

from measure.waveform import MeasurementError


class StackLaw(NamedTuple):
    """Pseudo-resistor law, v from the input end to the far end:

        I = 2 sinh(v/2vt) / (Ra^order + Rb^order)^(1/order),
        Ra = exp(v/2vt - ka v)/ia,  Rb = exp(-v/2vt - kb v)/ib,

    the two ends' resistances combined as a sum of the given order. At
    order 1 it is a section that saturates at ia exp(ka v) in series with one
    that saturates at ib exp(kb v)."""
    ia: float
    ka: float
    ib: float
    kb: float
    vt: float
    order: float


class StackFit(NamedTuple):
    law: StackLaw
    error_pct: float


class OnePole(NamedTuple):
    gain: float
    gbw_hz: float
    pole_hz: float
    crossing_hz: float
    beta: float


class NoiseFit(NamedTuple):
    white: float
    flicker: float
    exponent: float
    error_pct: float


def _finite_series(x, y, name, least=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasurementError(f"{name}: {x.size} abscissae but {y.size} values")
    if x.size < least:
        raise MeasurementError(f"{name}: fewer than {least} points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError(f"{name}: a value is not finite")
    return x, y


def _log_resistance(v, law):
    """ln of (Ra^order + Rb^order)^(1/order), summed in logs so that nothing overflows."""
    half = v / (2 * law.vt)
    a = half - law.ka * v - np.log(law.ia)
    b = -half - law.kb * v - np.log(law.ib)
    top = np.maximum(a, b)
    return top + np.log(np.exp(law.order * (a - top)) + np.exp(law.order * (b - top))) / law.order


def stack_current(volts, law):
    """Current of the pseudo-resistor law."""
    v = np.asarray(volts, dtype=float)
    return 2 * np.sinh(v / (2 * law.vt)) * np.exp(-_log_resistance(v, law))


def rest_resistance(law):
    """Small-signal resistance of the law at v = 0."""
    return law.vt * float(np.exp(_log_resistance(np.array(0.0), law)))


def _law(q):
    return StackLaw(ia=float(np.exp(q[0])), ka=float(q[1]), ib=float(np.exp(q[2])),
                    kb=float(q[3]), vt=float(np.exp(q[4])), order=float(np.exp(q[5])))


def _levenberg_marquardt(residual, start, iterations=300):
    """Least squares by Levenberg-Marquardt with a forward-difference Jacobian."""
    q = np.array(start, dtype=float)
    r = residual(q)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, q.size))
        for index in range(q.size):
            step = 1e-6 * max(abs(q[index]), 1e-2)
            moved = q.copy()
            moved[index] += step
            jacobian[:, index] = (residual(moved) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e12:
            try:
                change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                damping *= 4
                continue
            trial = q + change
            trial_r = residual(trial)
            trial_cost = float(trial_r @ trial_r)
            if np.isfinite(trial_cost) and trial_cost < cost:
                converged = cost - trial_cost < 1e-12 * cost
                q, r, cost = trial, trial_r, trial_cost
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved or converged:
            break
    return q, cost


def fit_stack(volts, amps, span, least=0.005):
    """Fit the pseudo-resistor law to a sweep over |v| <= span.

    Points within `least` of zero volts are left out, because a ramped sweep
    lags there. The residual is the difference of asinh(I/scale), which is the
    relative error for currents well above the scale, a ten-thousandth of the
    largest current in the span. The series law (order 1) is fitted first
    from each end's slope of ln|I|; the full law then starts from it at
    several orders, each start keeping its resistance at rest.
    """
    v, i = _finite_series(volts, amps, "fit_stack", least=20)
    keep = (np.abs(v) <= span) & (np.abs(v) >= least)
    v, i = v[keep], i[keep]
    positive, negative = v > 0, v < 0
    if positive.sum() < 8 or negative.sum() < 8 or min(v.max(), -v.min()) < 0.95 * span:
        raise MeasurementError(f"fit_stack: the sweep does not cover -{span} to {span} V")
    if np.any(np.sign(i) != np.sign(v)):
        raise MeasurementError("fit_stack: the current does not follow the sign of the voltage")
    scale = 1e-4 * float(np.max(np.abs(i)))

    def residual(q):
        if np.any(np.abs(q[[0, 2]]) > 200) or not -7 < q[4] < 0 or not -5 < q[5] < 3:
            return np.full(v.size, 1e3)
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            model = stack_current(v, _law(q))
            result = np.arcsinh(model / scale) - np.arcsinh(i / scale)
        return np.where(np.isfinite(result), result, 1e3)

    def series(q):
        return residual(np.append(q, 0.0))

    def end_slope(side):
        order = np.argsort(np.abs(v[side]))
        outer = v[side][order][-(order.size // 4):]
        current = np.abs(i[side][order][-(order.size // 4):])
        slope = np.polyfit(outer, np.log(current), 1)[0]
        return slope, float(np.log(current[-1]) - slope * outer[-1])

    # series law
    ka, log_ia = end_slope(positive)
    kb, log_ib = end_slope(negative)
    best = None
    for vt in (0.02, 0.03, 0.05):
        for shift in (0.0, -3.0):
            q, cost = _levenberg_marquardt(series, [log_ia + shift, ka, log_ib + shift, kb, np.log(vt)])
            if best is None or cost < best[1]:
                best = (np.append(q, 0.0), cost)

    # any order, each start scaled to the series law's resistance at rest
    at_rest = float(_log_resistance(np.array(0.0), _law(best[0])))
    for order in (0.1, 0.3, 3.0):
        start = best[0].copy()
        start[5] = np.log(order)
        start[[0, 2]] += float(_log_resistance(np.array(0.0), _law(start))) - at_rest
        q, cost = _levenberg_marquardt(residual, start)
        if cost < best[1]:
            best = (q, cost)

    law = _law(best[0])
    model = stack_current(v, law)
    large = np.abs(i) > 100 * scale
    error = 100 * float(np.sqrt(np.mean((model[large] / i[large] - 1) ** 2)))
    if not np.isfinite(error):
        raise MeasurementError("fit_stack: the fit did not converge")
    return StackFit(law, error)


def _falling_crossing(frequency, magnitude, level):
    """First frequency where a magnitude falls through a level, in log-log."""
    crossings = np.nonzero((magnitude[:-1] >= level) & (magnitude[1:] < level))[0]
    if crossings.size == 0:
        raise MeasurementError(f"one_pole: the loop gain never falls through {level:g}")
    k = crossings[0]
    low, high = np.log(magnitude[k] / level), np.log(magnitude[k + 1] / level)
    share = low / (low - high)
    return float(np.exp(np.log(frequency[k]) + share * np.log(frequency[k + 1] / frequency[k])))


def one_pole(frequency, gain, beta):
    """One-pole OTA from its open-loop gain in the channel's network.

    beta is the network's feedback factor, taken a decade below the loop's
    unity crossing, where the pseudo-resistors and the electrodes' source
    resistance no longer move it. The gain-bandwidth product is read where
    the loop gain crosses unity, from Im(1/A) = f/GBW, and the open-loop gain
    from Re(1/A) = 1/A_ota two to three decades below that crossing; both
    hold at any frequency for one pole.
    """
    f, a = _finite_series(frequency, gain, "one_pole", least=10)
    _, b = _finite_series(frequency, beta, "one_pole", least=10)
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise MeasurementError("one_pole: frequencies must be positive and rise")
    if np.any(a == 0):
        raise MeasurementError("one_pole: the gain vanishes")
    decade = _falling_crossing(f, np.abs(a * b), 10)
    feedback = float(np.exp(np.interp(np.log(decade), np.log(f), np.log(np.abs(b)))))
    if not 0 < feedback < 1:
        raise MeasurementError(f"one_pole: feedback factor {feedback:.3g} outside 0 to 1")
    crossing = _falling_crossing(f, np.abs(a) * feedback, 1)
    inverse = 1 / a
    per_hz = np.interp(np.log(crossing), np.log(f), inverse.imag / f)
    if per_hz <= 0:
        raise MeasurementError("one_pole: the gain does not lag at the crossing")
    band = (f >= crossing / 1000) & (f <= crossing / 100)
    if band.sum() < 2:
        raise MeasurementError("one_pole: the sweep does not reach three decades below the crossing")
    real = float(np.mean(inverse.real[band]))
    if real <= 0:
        raise MeasurementError("one_pole: the gain has no finite DC value")
    gbw = 1 / float(per_hz)
    return OnePole(gain=1 / real, gbw_hz=gbw, pole_hz=gbw * real,
                   crossing_hz=crossing, beta=feedback)


def input_capacitance(cin, cf, beta):
    """Cp from the feedback factor beta = Cf / (Cin + Cf + Cp)."""
    if min(cin, cf) <= 0 or not 0 < beta < 1:
        raise MeasurementError("input_capacitance: capacitors and beta must be positive")
    cp = cf / beta - cf - cin
    if cp < 0:
        raise MeasurementError(f"input_capacitance: Cp = {cp:.3g} F is negative")
    return cp


def fit_noise(frequency, density, low, high):
    """Input noise S(f) = white + flicker / f^exponent, in V^2/Hz, from a
    density in V/sqrt(Hz) between low and high, each point by its relative error."""
    f, d = _finite_series(frequency, density, "fit_noise", least=5)
    keep = (f >= low) & (f <= high)
    f, d = f[keep], d[keep]
    if f.size < 5 or np.any(f <= 0) or np.any(d <= 0):
        raise MeasurementError(f"fit_noise: fewer than five positive points from {low} to {high} Hz")
    power = d ** 2
    best = None
    for exponent in np.linspace(0.5, 2.0, 151):
        columns = np.column_stack([np.ones_like(f), f ** -exponent]) / power[:, None]
        coefficients = np.linalg.lstsq(columns, np.ones_like(f), rcond=None)[0]
        if np.any(coefficients < 0):
            continue
        error = float(np.sqrt(np.mean((columns @ coefficients - 1) ** 2)))
        if best is None or error < best[0]:
            best = (error, coefficients, exponent)
    if best is None:
        raise MeasurementError("fit_noise: no white and flicker floor fits")
    error, (white, flicker), exponent = best
    return NoiseFit(white=float(white), flicker=float(flicker), exponent=float(exponent),
                    error_pct=100 * error)


def resistance(volts, amps):
    """Resistance of a straight-line fit of current against voltage."""
    v, i = _finite_series(volts, amps, "resistance", least=2)
    if np.ptp(v) <= 0:
        raise MeasurementError("resistance: the voltage does not move")
    slope = np.polyfit(v, i, 1)[0]
    if slope <= 0:
        raise MeasurementError("resistance: the current does not rise with the voltage")
    return 1 / float(slope)


def _whole_periods(time, values, frequency, periods, points):
    """The last whole periods of a record, resampled at `points` a period."""
    t, y = _finite_series(time, values, "whole periods", least=3)
    if np.any(np.diff(t) < 0):
        raise MeasurementError("whole periods: time runs backwards")
    if frequency <= 0 or periods < 1 or periods != int(periods) or points < 2:
        raise MeasurementError("whole periods: bad frequency, period count or resolution")
    start = t[-1] - periods / frequency
    if start < t[0]:
        raise MeasurementError(f"whole periods: the record holds fewer than {periods} periods")
    grid = start + np.arange(int(periods * points)) / (points * frequency)
    return np.interp(grid, t, y)


def harmonic_distortion(time, values, frequency, periods, harmonics=10, points=200):
    """THD in percent over the last whole periods of a record.

    The amplitude of each harmonic up to `harmonics` is taken from the
    discrete Fourier transform, where each harmonic falls on a bin because
    the span is whole periods.
    """
    if 2 * harmonics >= points:
        raise MeasurementError("harmonic_distortion: too few points a period for the harmonics")
    samples = _whole_periods(time, values, frequency, periods, points)
    spectrum = np.fft.rfft(samples) * 2 / samples.size
    amplitudes = np.abs(spectrum[[int(periods) * k for k in range(1, harmonics + 1)]])
    if amplitudes[0] <= 0:
        raise MeasurementError("harmonic_distortion: no fundamental")
    return 100 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def period_mean(time, values, frequency, periods, points=200):
    """Mean over the last whole periods of a record."""
    return float(np.mean(_whole_periods(time, values, frequency, periods, points)))
