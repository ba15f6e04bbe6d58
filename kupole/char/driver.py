"""The driver model of an arc: the current I_F(t, v) that the cell delivers into its output held at v during
the input edge, less an output capacitance C_o(v) times dv/dt, and its solution into a capacitive load."""

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline

from kupole.measure import MeasureError, crossing, level, transition

# C_o(v) is a polynomial of this degree in v / VDD, held at its end values beyond the swing
CAPACITANCE_DEGREE = 2
# C_o is fitted on this many of the lightest loads, where it is a large part of the charge
FIT_LOADS = 6
# stored sample times keep I_F, linear between them, within this share of its largest magnitude
THINNING = 1e-3
# the solver's tolerances: relative, and absolute as a share of VDD
RELATIVE_TOLERANCE = 1e-7
ABSOLUTE_SHARE = 1e-7
# the solution runs until the output passes this share of its swing, beyond the slew's upper threshold, or
# the stored current's end this many times over; the settled current is held to 0.2% of its swing, a few
# millivolts of output near the rail, and MAJIxp5_R's model stopped short of 0.999
LAST_FRACTION = 0.95
STOP_FACTOR = 50


class DriverError(ValueError):
    pass


@dataclass
class SlewTable:
    """I_F at one input slew: `current[i, k]` (A, delivered into the output) at `levels[i]` (V) and
    `times[k]` (s from the input edge's start); `capacitance` the coefficients of C_o (F) in v / VDD,
    lowest first."""

    slew: float
    ramp: float
    levels: np.ndarray
    times: np.ndarray
    current: np.ndarray
    capacitance: np.ndarray

    def __post_init__(self):
        self.levels = np.asarray(self.levels, dtype=float)
        self.times = np.asarray(self.times, dtype=float)
        self.current = np.asarray(self.current, dtype=float)
        self.capacitance = np.asarray(self.capacitance, dtype=float)
        if self.current.shape != (len(self.levels), len(self.times)):
            raise DriverError(f"a current table of shape {self.current.shape} for {len(self.levels)} levels and "
                              f"{len(self.times)} times")
        if np.any(np.diff(self.levels) <= 0) or np.any(np.diff(self.times) <= 0):
            raise DriverError("levels and times must increase")
        if not np.all(np.isfinite(self.current)):
            raise DriverError("the current table holds a value that is not finite")
        self.spline = RectBivariateSpline(self.levels, self.times, self.current,
                                          kx=min(3, len(self.levels) - 1), ky=1, s=0)
        self.anchor, self.width = self.progress()

    def at(self, time, voltage, order=0):
        """I_F (or with `order` 1 its slope in v) at a time (s from the input edge's start) and an output
        voltage; beyond the stored times the last column holds, and before them the first."""
        time = min(max(time, 0.0), self.times[-1])
        return float(self.spline(voltage, time, dx=order, grid=False))

    def progress(self):
        """(anchor, width) of the switch at mid-swing: the time at which the current there has gone half
        the way from its value before the edge to its settled value, and the time from a fifth to four
        fifths of the way."""
        middle = (self.levels[0] + self.levels[-1]) / 2
        current = self.spline(middle, self.times, grid=False)
        if not abs(current[-1] - current[0]) > 0:
            raise DriverError(f"the current at mid-swing does not switch at {self.slew:.6g} s")
        share = (current - current[0]) / (current[-1] - current[0])
        first, half, last = (crossing(self.times, share, value, True) for value in (0.2, 0.5, 0.8))
        if not first < last:
            raise DriverError(f"the current at mid-swing does not switch at {self.slew:.6g} s")
        return half, last - first


def common_times(runs):
    """(times, currents) of runs at one slew on the longest run's times, each shorter run held at its last,
    settled value: the sampled times of a run are a prefix of a longer run's, but for its stop."""
    longest = max(runs, key=lambda run: run["time"][-1])["time"]
    return np.asarray(longest), np.array([np.interp(longest, run["time"], run["current"]) for run in runs])


def thinned(times, current, share=THINNING):
    """The fewest sample times, greedily chosen, at which I_F, linear between them, stays within `share` of
    its largest magnitude at every level and stored time."""
    times, current = np.asarray(times), np.asarray(current)
    tolerance = share * np.abs(current).max()
    kept = [0, len(times) - 1]
    while True:
        estimate = np.array([np.interp(times, times[kept], row[kept]) for row in current])
        error = np.abs(estimate - current).max(axis=0)
        worst = int(np.argmax(error))
        if error[worst] <= tolerance:
            return times[kept], current[:, kept]
        kept = sorted({*kept, worst})


def output_capacitance(coefficients, voltage, vdd):
    x = min(max(voltage / vdd, 0.0), 1.0)
    return float(np.polyval(np.asarray(coefficients)[::-1], x))


def capacitance_slope(coefficients, voltage, vdd):
    x = voltage / vdd
    if not 0.0 < x < 1.0:
        return 0.0
    coefficients = np.asarray(coefficients)
    return float(np.polyval((coefficients[1:] * np.arange(1, len(coefficients)))[::-1], x)) / vdd


@dataclass
class Driver:
    """The tables of one arc and output edge at increasing slews; between slews I_F and C_o are linear in
    1 / slew at equal scaled time."""

    vdd: float
    input_rising: bool
    rising: bool
    ramp_share: float
    tables: list

    def __post_init__(self):
        self.tables = sorted(self.tables, key=lambda table: table.slew)
        if not self.tables:
            raise DriverError("a driver model needs one slew or more")
        slews = [table.slew for table in self.tables]
        if any(b <= a for a, b in zip(slews, slews[1:])):
            raise DriverError(f"slews {slews} are not distinct")
        low = max(table.levels[0] for table in self.tables)
        high = min(table.levels[-1] for table in self.tables)
        self.range = (low, high)

    def weights(self, slew):
        """[(table, weight)] of the slews that bracket `slew`, linear in 1 / slew."""
        slews = [table.slew for table in self.tables]
        if not slews[0] * (1 - 1e-9) <= slew <= slews[-1] * (1 + 1e-9):
            raise DriverError(f"a slew of {slew:.6g} s is outside the model's {slews[0]:.6g} to {slews[-1]:.6g} s")
        upper = int(min(max(np.searchsorted(slews, slew), 1), len(slews) - 1)) if len(slews) > 1 else 0
        if len(slews) == 1:
            return [(self.tables[0], 1.0)]
        low, high = self.tables[upper - 1], self.tables[upper]
        share = (1 / slew - 1 / low.slew) / (1 / high.slew - 1 / low.slew)
        share = min(max(share, 0.0), 1.0)
        return [(low, 1 - share), (high, share)]

    def linear(self, slew):
        """[(table, weight)] of the slews that bracket `slew`, linear in slew."""
        chosen = self.weights(slew)
        if len(chosen) == 1:
            return chosen
        (low, _), (high, _) = chosen
        share = (slew - low.slew) / (high.slew - low.slew)
        return [(low, 1 - share), (high, share)]

    def at(self, slew):
        """The model at one input slew: (I_F and its slope in v as a function of time and voltage, C_o's
        coefficients). Between the bracketing slews the switch's anchor and width at mid-swing are linear
        in slew, and I_F at the same share of that width, and C_o, are linear in 1 / slew."""
        chosen = self.weights(slew)
        along = self.linear(slew)
        anchor = sum(weight * table.anchor for table, weight in along)
        width = sum(weight * table.width for table, weight in along)
        coefficients = sum(weight * table.capacitance for table, weight in chosen)

        def current(time, voltage, order=0):
            shift = (time - anchor) / width
            return sum(weight * table.at(table.anchor + shift * table.width, voltage, order)
                       for table, weight in chosen)

        return current, coefficients

    def solve(self, slew, load, start=None):
        """(times from the input edge's start, output voltages) of the model driving `load` (F)."""
        current, coefficients = self.at(slew)
        low, high = self.range
        start = (0.0 if self.rising else self.vdd) if start is None else start
        target = level(LAST_FRACTION, self.rising, 0.0, self.vdd)
        chosen = self.weights(slew)
        ramp = slew / self.ramp_share

        def rate(t, v):
            # a trial step of the solver may pass the levels; the solution itself may not
            voltage = min(max(float(v[0]), low), high)
            return [current(t, voltage) / (load + output_capacitance(coefficients, voltage, self.vdd))]

        def jacobian(t, v):
            voltage = min(max(float(v[0]), low), high)
            capacitance = load + output_capacitance(coefficients, voltage, self.vdd)
            return [[current(t, voltage, 1) / capacitance - current(t, voltage)
                     * capacitance_slope(coefficients, voltage, self.vdd) / capacitance ** 2]]

        def reached(t, v):
            return float(v[0]) - target

        reached.terminal = True
        end = STOP_FACTOR * max(table.times[-1] for table, _ in chosen) * max(1.0, ramp / min(
            table.ramp for table, _ in chosen))
        solution = solve_ivp(rate, (0.0, end), [start], method="LSODA", jac=jacobian, events=reached,
                             rtol=RELATIVE_TOLERANCE, atol=ABSOLUTE_SHARE * self.vdd, dense_output=True)
        if solution.status < 0:
            raise DriverError(f"the model's solution stopped: {solution.message}")
        if solution.status != 1:
            raise DriverError(f"the output does not reach {LAST_FRACTION} of its swing within {end:.6g} s")
        stop = solution.t[-1]
        times = np.union1d(solution.t, np.linspace(0.0, stop, 2001))
        voltages = solution.sol(times)[0]
        if voltages.min() < low or voltages.max() > high:
            raise DriverError(f"the output reaches {voltages.min():.6g} to {voltages.max():.6g} V, beyond the "
                              f"model's levels, {low:.6g} to {high:.6g} V")
        return times, voltages

    def measure(self, slew, load, thresholds):
        """(delay, slew) of the model into `load`, by the header's thresholds (kupole.kit.Header.fractions)."""
        edge = "rise" if self.rising else "fall"
        if max(thresholds[f"output_{edge}"], thresholds[f"slew_upper_{edge}"]) >= LAST_FRACTION:
            raise DriverError(f"a threshold at or beyond {LAST_FRACTION} of the swing, where the solution ends")
        times, voltages = self.solve(slew, load)
        ramp = slew / self.ramp_share
        threshold = thresholds["input_rise" if self.input_rising else "input_fall"]
        t_in = threshold * ramp
        t_out = crossing(times, voltages, level(thresholds[f"output_{edge}"], self.rising, 0.0, self.vdd),
                         self.rising)
        found = transition(times, voltages, thresholds[f"slew_lower_{edge}"], thresholds[f"slew_upper_{edge}"],
                           self.rising, 0.0, self.vdd, thresholds["slew_derate"])
        return t_out - t_in, found


def fit_capacitance(table, loads, crossings, fractions, vdd, rising, input_middle, degree=CAPACITANCE_DEGREE):
    """C_o's coefficients by least squares on (C_L + C_o(v)) dv/dt = I_F(t, v) over the capacitive-load runs
    of the same arc and slew: `crossings[j][f]` is the time (s, from the input's threshold crossing at
    `input_middle` s after the edge's start) at which the run into `loads[j]` crosses `fractions[f]`."""
    rows, right = [], []
    fractions = np.asarray(fractions, dtype=float)
    lightest = sorted(range(len(loads)), key=lambda number: loads[number])[:FIT_LOADS]
    for load, times in ((loads[number], crossings[number]) for number in sorted(lightest)):
        times = np.asarray(times, dtype=float) + input_middle
        if np.any(np.diff(times) <= 0):
            raise MeasureError(f"the crossings at {load:.6g} F do not increase")
        voltages = np.array([level(fraction, rising, 0.0, vdd) for fraction in fractions])
        middle_v = (voltages[1:] + voltages[:-1]) / 2
        middle_t = (times[1:] + times[:-1]) / 2
        rate = np.diff(voltages) / np.diff(times)
        for v, t, dv in zip(middle_v, middle_t, rate):
            x = v / vdd
            rows.append([dv * x ** power for power in range(degree + 1)])
            right.append(table.at(t, v) - load * dv)
    rows, right = np.array(rows), np.array(right)
    scale = np.abs(right).max() or 1.0
    coefficients, *_ = np.linalg.lstsq(rows / scale, right / scale, rcond=None)
    return coefficients


def chosen_side(sides):
    """The side state that a group's tables hold at the most points (`sides`: each point's index into the
    group's side states); of equal counts, the first."""
    sides = np.asarray(sides).ravel()
    if sides.size == 0:
        raise DriverError("no table point to choose a side state from")
    counts = np.bincount(sides)
    return int(np.argmax(counts))


def ramp_share(thresholds, input_rising):
    edge = "rise" if input_rising else "fall"
    return (thresholds[f"slew_upper_{edge}"] - thresholds[f"slew_lower_{edge}"]) / thresholds["slew_derate"]


def assemble(runs, slews, levels, crossings, loads, input_rising, rising, thresholds, vdd, fractions):
    """The Driver of one arc and output edge from its forced sweep's `runs` (slews outer, levels inner), with
    C_o fitted at each slew on the capacitive-load runs of that slew: `crossings[k][j]` holds the crossing
    times of `fractions` into `loads[j]` (F) at `slews[k]`."""
    share = ramp_share(thresholds, input_rising)
    threshold = thresholds["input_rise" if input_rising else "input_fall"]
    if len(runs) != len(slews) * len(levels):
        raise DriverError(f"{len(runs)} forced runs for {len(slews)} slews and {len(levels)} levels")
    tables = []
    for k, slew in enumerate(slews):
        times, current = thinned(*common_times(runs[k * len(levels):(k + 1) * len(levels)]))
        table = SlewTable(slew, slew / share, levels, times, current, np.zeros(CAPACITANCE_DEGREE + 1))
        table.capacitance = fit_capacitance(table, loads, crossings[k], fractions, vdd, rising,
                                            threshold * table.ramp)
        tables.append(table)
    return Driver(vdd, input_rising, rising, share, tables)
