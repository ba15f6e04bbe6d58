import math

import pytest

from kupole.measure import MeasureError, crossing, integral, transition

PICO = 1e-12


def test_crossing_rising_ramp():
    time = [0.0, 10 * PICO, 30 * PICO]
    value = [0.0, 0.2, 0.7]
    assert crossing(time, value, 0.35, rising=True) == pytest.approx(10 * PICO + 0.15 / 0.5 * 20 * PICO)


def test_crossing_falling_ramp():
    time = [0.0, 10 * PICO, 30 * PICO]
    value = [0.7, 0.5, 0.0]
    assert crossing(time, value, 0.35, rising=False) == pytest.approx(10 * PICO + 0.15 / 0.5 * 20 * PICO)


def test_crossing_at_the_peak():
    time = [0.0, 1 * PICO, 2 * PICO, 3 * PICO]
    assert crossing(time, [0.0, 0.35, 0.7, 0.35], 0.7, rising=True) == pytest.approx(2 * PICO)
    assert crossing(time, [0.7, 0.35, 0.0, 0.35], 0.0, rising=False) == pytest.approx(2 * PICO)


def test_crossing_just_short_of_the_level():
    time = [0.0, 1 * PICO, 2 * PICO, 3 * PICO]
    with pytest.raises(MeasureError):
        crossing(time, [0.0, 0.35, 0.7 - 1e-9, 0.35], 0.7, rising=True)
    with pytest.raises(MeasureError):
        crossing(time, [0.7, 0.35, 1e-9, 0.35], 0.0, rising=False)


def test_crossing_never_reached():
    with pytest.raises(MeasureError):
        crossing([0.0, 1 * PICO], [0.0, 0.2], 0.35, rising=True)
    with pytest.raises(MeasureError):
        crossing([0.0, 1 * PICO], [0.7, 0.5], 0.35, rising=False)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),
    ([0.0, 1.0, 1.0, 2.0], [0.0, 0.2, 0.4, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 0.5, 1.0]),
    ([0.0], [1.0]),
])
def test_crossing_garbled_waveform(time, value):
    with pytest.raises(MeasureError):
        crossing(time, value, 0.5, rising=True)


def test_crossing_after_skips_earlier_crossing():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 0.7, 0.0, 0.7, 0.0]
    assert crossing(time, value, 0.35, rising=True) == pytest.approx(0.5)
    assert crossing(time, value, 0.35, rising=True, after=1.5) == pytest.approx(2.5)
    assert crossing(time, value, 0.35, rising=False, after=2.5) == pytest.approx(3.5)


def test_crossing_not_before_after():
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    value = [0.0, 0.7, 0.0, 0.7, 0.0]
    assert crossing(time, value, 0.35, rising=False, after=1.8) >= 1.8


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_transition_of_linear_ramp(rising, derate):
    ramp = 100 * PICO
    time = [n * ramp / 10 for n in range(11)]
    value = [0.7 * n / 10 if rising else 0.7 * (1 - n / 10) for n in range(11)]
    slew = transition(time, value, 0.1, 0.9, rising, 0.0, 0.7, derate=derate)
    assert slew == pytest.approx(0.8 * ramp * derate)


def test_transition_thresholds_out_of_order():
    with pytest.raises(MeasureError):
        transition([0.0, 1.0], [0.0, 0.7], 0.9, 0.1, True, 0.0, 0.7)


def test_integral_of_constant():
    time = [0.0, 1e-9, 3e-9]
    value = [0.5, 0.5, 0.5]
    assert integral(time, value) == pytest.approx(1.5e-9)
    assert integral(time, value, 0.5e-9, 2e-9) == pytest.approx(0.75e-9)


def test_integral_of_ramp():
    time = [0.0, 1.0, 2.0, 4.0]
    value = [0.0, 2.0, 4.0, 8.0]
    assert integral(time, value) == pytest.approx(16.0)
    assert integral(time, value, 1.0, 3.0) == pytest.approx(9.0 - 1.0)


@pytest.mark.parametrize("start, stop", [(-1.0, 2.0), (1.0, 5.0), (3.0, 2.0)])
def test_integral_window_outside_run(start, stop):
    with pytest.raises(MeasureError):
        integral([0.0, 2.0, 4.0], [1.0, 1.0, 1.0], start, stop)


def test_crossing_of_a_waveform_that_stays_beyond_raises():
    with pytest.raises(MeasureError, match="stays beyond"):
        crossing([0.0, 1.0, 2.0], [0.7, 0.7, 0.7], 0.35, rising=True)
