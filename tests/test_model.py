"""Known answers for the channel model's fits."""

import math

import numpy as np
import pytest

from measure.model import (StackLaw, fit_noise, fit_stack, harmonic_distortion,
                           input_capacitance, one_pole, period_mean, resistance,
                           rest_resistance, stack_current)
from measure.waveform import MeasurementError


# pseudo-resistor law

def sweep(law, span=0.5, step=0.005):
    volts = np.arange(-span, span + step / 2, step)
    return volts, stack_current(volts, law)


def test_stack_current_series_law_at_order_one():
    print("stack law: order 1 is the series law (exp(v/vt) - 1) / (1/Ib + exp(v/vt)/Ia)")
    law = StackLaw(ia=2e-14, ka=12.0, ib=3e-12, kb=-4.0, vt=0.026, order=1.0)
    v = np.array([-0.3, -0.05, 0.02, 0.2])
    ia, ib = law.ia * np.exp(law.ka * v), law.ib * np.exp(law.kb * v)
    expected = (np.exp(v / law.vt) - 1) / (1 / ib + np.exp(v / law.vt) / ia)
    assert stack_current(v, law) == pytest.approx(expected, rel=1e-9)


def test_rest_resistance_is_the_slope_at_zero():
    law = StackLaw(ia=6e-13, ka=21.0, ib=1.8e-14, kb=0.07, vt=0.0265, order=0.8)
    slope = (stack_current(1e-6, law) - stack_current(-1e-6, law)) / 2e-6
    assert rest_resistance(law) == pytest.approx(1 / slope, rel=1e-6)
    series = StackLaw(ia=2e-14, ka=12.0, ib=3e-12, kb=-4.0, vt=0.026, order=1.0)
    assert rest_resistance(series) == pytest.approx(0.026 * (1 / 2e-14 + 1 / 3e-12), rel=1e-9)


def test_stack_current_sinh_when_symmetric():
    law = StackLaw(ia=1e-13, ka=0.0, ib=1e-13, kb=0.0, vt=0.05, order=1.0)
    v = np.array([-0.2, 0.1, 0.3])
    assert stack_current(v, law) == pytest.approx(1e-13 * np.tanh(v / 0.1), rel=1e-9)


@pytest.mark.parametrize("law", [
    StackLaw(ia=2e-14, ka=13.0, ib=3e-12, kb=3.5, vt=0.035, order=1.0),
    StackLaw(ia=6e-13, ka=21.0, ib=1.8e-14, kb=0.07, vt=0.0265, order=0.8),
    StackLaw(ia=4e-14, ka=11.0, ib=9e-13, kb=14.0, vt=0.12, order=1.3),
])
def test_fit_stack_recovers_known_law(law):
    print(f"stack fit: known law {law}")
    volts, amps = sweep(law)
    fit = fit_stack(volts, amps, 0.45)
    check = np.array([-0.4, -0.2, -0.05, 0.05, 0.2, 0.4])
    assert stack_current(check, fit.law) == pytest.approx(stack_current(check, law), rel=0.01)
    assert fit.error_pct < 1


def test_fit_stack_keeps_the_sign():
    print("stack fit: the rectifying side is kept, mirrored law gives mirrored fit")
    law = StackLaw(ia=6e-13, ka=21.0, ib=1.8e-14, kb=0.07, vt=0.0265, order=0.8)
    volts, amps = sweep(law)
    forward = fit_stack(volts, amps, 0.45)
    backward = fit_stack(-volts[::-1], -amps[::-1], 0.45)
    for v in (0.3, -0.3):
        assert stack_current(v, backward.law) == pytest.approx(-stack_current(-v, forward.law), rel=0.01)
    assert stack_current(0.3, forward.law) > 100 * abs(stack_current(-0.3, forward.law))


def test_fit_stack_rejects_bad_sweeps():
    law = StackLaw(ia=2e-14, ka=13.0, ib=3e-12, kb=3.5, vt=0.035, order=1.0)
    volts, amps = sweep(law)
    with pytest.raises(MeasurementError):
        fit_stack(volts, amps, 0.8)
    with pytest.raises(MeasurementError):
        fit_stack(volts, -amps, 0.45)
    garbled = amps.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasurementError):
        fit_stack(volts, garbled, 0.45)
    with pytest.raises(MeasurementError):
        fit_stack(volts[:-1], amps, 0.45)


# OTA

def open_loop(frequency, gain, gbw, second_pole=None):
    s = 1j * np.asarray(frequency)
    response = gain / (1 + s * gain / gbw)
    if second_pole:
        response = response / (1 + s / second_pole)
    return response


def network(frequency, beta, edge=1e-2):
    s = 1j * np.asarray(frequency)
    return beta + (1 - beta) * edge / (s + edge)


def test_one_pole_recovers_gain_and_gbw():
    print("one pole: A = 4e4, GBW = 760 kHz, beta = 0.0095")
    frequency = np.logspace(-3, 8, 221)
    fit = one_pole(frequency, open_loop(frequency, 4e4, 7.6e5), network(frequency, 0.0095))
    assert fit.gain == pytest.approx(4e4, rel=1e-3)
    assert fit.gbw_hz == pytest.approx(7.6e5, rel=1e-3)
    assert fit.beta == pytest.approx(0.0095, rel=1e-3)
    assert fit.crossing_hz == pytest.approx(0.0095 * 7.6e5, rel=0.01)
    assert fit.pole_hz == pytest.approx(7.6e5 / 4e4, rel=1e-3)


def test_one_pole_reads_gbw_at_the_crossing():
    print("one pole: a second pole at 20 MHz leaves GBW at the 7 kHz crossing")
    frequency = np.logspace(-3, 8, 221)
    fit = one_pole(frequency, open_loop(frequency, 4e4, 7.6e5, 2e7), network(frequency, 0.0095))
    assert fit.gbw_hz == pytest.approx(7.6e5, rel=0.01)


def test_one_pole_rejects_bad_input():
    frequency = np.logspace(-3, 8, 221)
    gain = open_loop(frequency, 4e4, 7.6e5)
    beta = network(frequency, 0.0095)
    with pytest.raises(MeasurementError):
        one_pole(frequency, -gain, beta)
    with pytest.raises(MeasurementError):
        one_pole(frequency[:100], gain[:100], beta[:100])
    with pytest.raises(MeasurementError):
        one_pole(frequency[::-1], gain, beta)
    garbled = gain.copy()
    garbled[50] = np.inf
    with pytest.raises(MeasurementError):
        one_pole(frequency, garbled, beta)


def test_input_capacitance():
    assert input_capacitance(20e-12, 0.2e-12, 0.2 / 21.1) == pytest.approx(0.9e-12, rel=1e-9)
    with pytest.raises(MeasurementError):
        input_capacitance(20e-12, 0.2e-12, 0.2 / 19)


def test_resistance_of_a_line():
    volts = np.linspace(-0.6, 1.2, 50)
    assert resistance(volts, volts / 3.6e6 + 1e-9) == pytest.approx(3.6e6, rel=1e-9)
    with pytest.raises(MeasurementError):
        resistance(volts, -volts / 3.6e6)
    with pytest.raises(MeasurementError):
        resistance([0.5, 0.5], [1e-9, 2e-9])


# noise

def test_fit_noise_white_and_flicker():
    print("noise: 30 nV/rtHz white, 1 uV/rtHz at 1 Hz falling as 1/f^1.1")
    frequency = np.logspace(-1, 5, 61)
    density = np.sqrt(9e-16 + 1e-12 / frequency ** 1.1)
    fit = fit_noise(frequency, density, 0.5, 1e4)
    assert fit.white == pytest.approx(9e-16, rel=0.02)
    assert fit.flicker == pytest.approx(1e-12, rel=0.02)
    assert fit.exponent == pytest.approx(1.1, abs=0.011)


def test_fit_noise_rejects_bad_input():
    frequency = np.logspace(-1, 5, 61)
    density = np.sqrt(9e-16 + 1e-12 / frequency)
    with pytest.raises(MeasurementError):
        fit_noise(frequency, density, 2e5, 1e6)
    garbled = density.copy()
    garbled[20] = -1.0
    with pytest.raises(MeasurementError):
        fit_noise(frequency, garbled, 0.5, 1e4)


# distortion

def record(harmonics, frequency=10.0, periods=120, step=5e-5, drift=0.0):
    time = np.arange(0, periods / frequency + step / 2, step)
    values = drift * np.exp(-time / 0.3)
    for order, (amplitude, phase) in harmonics.items():
        values = values + amplitude * np.sin(2 * math.pi * order * frequency * time + phase)
    return time, values


def test_harmonic_distortion_of_known_harmonics():
    print("THD: 250 mV with 2 mV third and 1 mV second harmonic is 0.894 %")
    time, values = record({1: (0.25, 0.0), 2: (1e-3, 0.3), 3: (2e-3, 1.0)})
    expected = 100 * math.sqrt(1e-3 ** 2 + 2e-3 ** 2) / 0.25
    assert harmonic_distortion(time, values, 10, 100) == pytest.approx(expected, rel=1e-3)


def test_harmonic_distortion_either_sign_and_start_up():
    time, values = record({1: (0.25, 0.0), 3: (2e-3, 1.0)}, drift=0.05)
    expected = 100 * 2e-3 / 0.25
    assert harmonic_distortion(time, values, 10, 100) == pytest.approx(expected, rel=1e-3)
    assert harmonic_distortion(time, -values, 10, 100) == pytest.approx(expected, rel=1e-3)


def test_harmonic_distortion_rejects_bad_records():
    time, values = record({1: (0.25, 0.0)}, periods=50)
    with pytest.raises(MeasurementError):
        harmonic_distortion(time, values, 10, 100)
    with pytest.raises(MeasurementError):
        harmonic_distortion(time, values, 10, 10.5)
    with pytest.raises(MeasurementError):
        harmonic_distortion(time, np.zeros_like(values), 10, 10)
    garbled = values.copy()
    garbled[7] = np.nan
    with pytest.raises(MeasurementError):
        harmonic_distortion(time, garbled, 10, 10)
    with pytest.raises(MeasurementError):
        harmonic_distortion(time[::-1], values, 10, 10)


def test_period_mean_of_shifted_sine():
    print("mean: a 250 mV sine 20 mV above its reference, after a start-up")
    time, values = record({1: (0.25, 0.4), 2: (3e-3, 0.0)}, drift=0.1)
    assert period_mean(time, values + 0.02, 10, 100) == pytest.approx(0.02, abs=1e-5)
    assert period_mean(time, values - 0.02, 10, 100) == pytest.approx(-0.02, abs=1e-5)
    with pytest.raises(MeasurementError):
        period_mean(time, values, 10, 200)
