"""Threshold crossings, transitions and integrals on sampled waveforms."""

import math

import numpy as np


class MeasureError(ValueError):
    pass


class TailUnresolved(MeasureError):
    """Too few samples lie within the tail's first time constant for a fit."""


def check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if len(time) < 2:
        raise MeasureError(f"a waveform needs two samples, this one has {len(time)}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase strictly")
    return time, value


def crossing(time, value, level, rising, after=None):
    """First time at or after `after` when `value` passes `level` going up (rising) or down.

    A waveform already beyond the level there must first come back, as in a SPICE measure.
    """
    time, value = check_waveform(time, value)
    beyond = (value >= level) if rising else (value <= level)
    t_prev, v_prev = time[0], value[0]
    start = 0
    if after is not None and after > time[0]:
        start = int(np.searchsorted(time, after, side="left"))
        if start < len(time):
            t_prev, v_prev = after, float(np.interp(after, time, value))
    if (v_prev >= level) if rising else (v_prev <= level):
        back = np.nonzero(~beyond[start:])[0]
        if len(back) == 0:
            raise MeasureError(f"the waveform stays beyond {level:.6g} V from {t_prev:.6g} s")
        start += back[0]
        t_prev, v_prev = time[start], value[start]
    found = np.nonzero(beyond[start:])[0]
    if len(found) == 0:
        sense = "rise to" if rising else "fall to"
        raise MeasureError(f"the waveform never {sense} {level:.6g} V "
                           f"(it spans {value.min():.6g} to {value.max():.6g} V)")
    index = start + found[0]
    if index > start:
        t_prev, v_prev = time[index - 1], value[index - 1]
    t_next, v_next = time[index], value[index]
    return float(t_prev + (level - v_prev) * (t_next - t_prev) / (v_next - v_prev))


def level(fraction, rising, low, high):
    """The voltage at a share of the swing, counted along the edge."""
    return low + fraction * (high - low) if rising else high - fraction * (high - low)


def transition(time, value, lower, upper, rising, low, high, derate=1.0, after=None):
    """Slew between two shares of the swing, times the library's derate."""
    if not 0 <= lower < upper <= 1:
        raise MeasureError(f"slew thresholds {lower} and {upper} are not ordered shares of the swing")
    first = crossing(time, value, level(lower, rising, low, high), rising, after)
    second = crossing(time, value, level(upper, rising, low, high), rising, first)
    return (second - first) * derate


def integral(time, value, start=None, stop=None):
    time, value = check_waveform(time, value)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"integral window {start:.6g} to {stop:.6g} s is outside the run")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid))


def tail_constant(time, value, start_fraction, rising, low, high, after=None, least=2):
    """Time constant of the approach to the rail beyond the crossing of `start_fraction`.

    The distance to the rail is fitted as an exponential, by least squares on its logarithm, over
    the samples from that crossing until the distance has fallen by a factor e; both ends are
    interpolated crossings, and at least `least` samples must lie between them.
    """
    time, value = check_waveform(time, value)
    if not 0 < start_fraction < 1:
        raise MeasureError(f"the tail starts at {start_fraction}, which is not a share of the swing")
    swing = high - low
    first = crossing(time, value, level(start_fraction, rising, low, high), rising, after)
    last = crossing(time, value, level(1 - (1 - start_fraction) / math.e, rising, low, high), rising, first)
    inner = (time > first) & (time < last)
    if inner.sum() < least:
        raise TailUnresolved(f"the tail beyond {start_fraction} of the swing falls by a factor e between "
                           f"{first:.6g} and {last:.6g} s with {int(inner.sum())} samples between, "
                           f"fewer than {least}")
    distance = (high - value[inner]) if rising else (value[inner] - low)
    start = (1 - start_fraction) * swing
    samples = np.concatenate(([first], time[inner], [last]))
    distances = np.concatenate(([start], distance, [start / math.e]))
    slope = np.polyfit(samples - first, np.log(distances), 1)[0]
    if not slope < 0:
        raise MeasureError(f"the output does not approach the rail beyond {start_fraction} of its swing")
    return float(-1 / slope)
