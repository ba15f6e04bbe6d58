import math

import numpy as np
import pytest

from kupole import pending
from kupole.char.driver import Driver, DriverError, SlewTable, assemble, chosen_side, common_times
from kupole.check import driver as check

VDD = 0.7
LEVELS = np.linspace(-0.25 * VDD, 1.25 * VDD, 31)
THRESHOLDS = {"input_rise": 0.5, "input_fall": 0.5, "output_rise": 0.5, "output_fall": 0.5,
              "slew_lower_rise": 0.1, "slew_upper_rise": 0.9, "slew_lower_fall": 0.1, "slew_upper_fall": 0.9,
              "slew_derate": 1.0}
SHARE = 0.8


def resistor(slew, conductance, capacitance=1e-15):
    """A driver that is a conductance to VDD from just after the input edge's start on (off before), with a
    constant C_o."""
    times = np.concatenate(([0.0], np.linspace(1e-18, slew / SHARE, 41),
                            slew / SHARE + np.geomspace(1e-13, 1e-9, 60)))
    current = np.array([[0.0] + [conductance * (VDD - v)] * (len(times) - 1) for v in LEVELS])
    return SlewTable(slew, slew / SHARE, LEVELS, times, current, np.array([capacitance, 0.0, 0.0]))


@pytest.mark.parametrize("load", [0.2e-15, 10e-15, 300e-15])
def test_a_resistor_driver_meets_its_closed_form(load):
    conductance, own = 1e-3, 1e-15
    driver = Driver(VDD, False, True, SHARE, [resistor(20e-12, conductance, own)])
    delay, slew = driver.measure(20e-12, load, THRESHOLDS)
    constant = (load + own) / conductance
    assert delay == pytest.approx(math.log(2) * constant - 0.5 * 20e-12 / SHARE, rel=1e-5, abs=1e-16)
    assert slew == pytest.approx(math.log(9) * constant, rel=1e-5)


def test_the_output_capacitance_counts_as_load():
    driver = Driver(VDD, False, True, SHARE, [resistor(20e-12, 1e-3, 5e-15)])
    twice = Driver(VDD, False, True, SHARE, [resistor(20e-12, 1e-3, 10e-15)])
    assert twice.measure(20e-12, 5e-15, THRESHOLDS)[1] == pytest.approx(
        1.5 * driver.measure(20e-12, 5e-15, THRESHOLDS)[1], rel=1e-5)


def planar(slew, a, b, c, d):
    """I_F = a + b v + c t + d t v on a grid with a switch at mid-swing, so that every corner differs."""
    ramp = slew / SHARE
    times = np.linspace(0, 3 * ramp, 61)
    current = np.array([[a + b * v + c * t / ramp + d * v * t / ramp for t in times] for v in LEVELS])
    return SlewTable(slew, ramp, LEVELS, times, current, np.array([1e-15, 0.0, 0.0]))


def test_interpolation_between_slews_off_the_grid_in_the_last_intervals():
    low = planar(40e-12, 1e-4, -2e-4, 3e-4, 5e-5)
    high = planar(80e-12, -3e-4, 4e-4, 1e-4, -7e-5)
    driver = Driver(VDD, True, False, SHARE, [planar(20e-12, 2e-4, 1e-4, -1e-4, 2e-5), low, high])
    slew = 65e-12
    voltage = LEVELS[-1] - 0.3 * (LEVELS[-1] - LEVELS[-2])
    time = 1.7 * 65e-12 / SHARE
    current, _ = driver.at(slew)
    share = (1 / slew - 1 / low.slew) / (1 / high.slew - 1 / low.slew)
    along = (slew - low.slew) / (high.slew - low.slew)
    anchor = (1 - along) * low.anchor + along * high.anchor
    width = (1 - along) * low.width + along * high.width
    expected = 0.0
    for table, weight in ((low, 1 - share), (high, share)):
        moved = table.anchor + (time - anchor) / width * table.width
        expected += weight * table.at(moved, voltage)
    assert current(time, voltage) == pytest.approx(expected, rel=1e-12)
    # the plane itself at each bracketing slew, read off the grid in v and t
    for table, (a, b, c, d) in ((low, (1e-4, -2e-4, 3e-4, 5e-5)), (high, (-3e-4, 4e-4, 1e-4, -7e-5))):
        t = 2.3 * table.ramp
        assert table.at(t, voltage) == pytest.approx(a + b * voltage + c * 2.3 + d * voltage * 2.3, rel=1e-9)
    assert low.at(0.4 * low.ramp, voltage) != high.at(0.4 * high.ramp, voltage)


def test_at_a_stored_slew_the_model_is_that_slews_table():
    tables = [planar(20e-12, 2e-4, 1e-4, -1e-4, 2e-5), planar(40e-12, 1e-4, -2e-4, 3e-4, 5e-5)]
    driver = Driver(VDD, True, False, SHARE, tables)
    current, coefficients = driver.at(40e-12)
    assert current(30e-12, 0.31) == pytest.approx(tables[1].at(30e-12, 0.31), rel=1e-12)


@pytest.mark.parametrize("slew", [19.9e-12, 40.1e-12])
def test_a_slew_beyond_the_model_fails(slew):
    driver = Driver(VDD, True, False, SHARE, [planar(20e-12, 2e-4, 1e-4, -1e-4, 2e-5),
                                              planar(40e-12, 1e-4, -2e-4, 3e-4, 5e-5)])
    with pytest.raises(DriverError, match="outside the model"):
        driver.at(slew)


def test_an_output_beyond_the_levels_fails():
    table = resistor(20e-12, 1e-3)
    current = table.current.copy()
    current[:, 1:30] = -2e-3
    table = SlewTable(table.slew, table.ramp, LEVELS, table.times, current, table.capacitance)
    with pytest.raises(DriverError, match="beyond the model's levels"):
        Driver(VDD, False, True, SHARE, [table]).solve(20e-12, 1e-15)


@pytest.mark.parametrize("change, says", [
    (lambda t: (t.levels, t.times, t.current[:, :-1]), "shape"),
    (lambda t: (t.levels[::-1], t.times, t.current), "must increase"),
    (lambda t: (t.levels, t.times[::-1], t.current), "must increase"),
    (lambda t: (t.levels, t.times, np.where(t.current > 0, np.nan, t.current)), "not finite"),
])
def test_a_garbled_table_fails(change, says):
    table = resistor(20e-12, 1e-3)
    levels, times, current = change(table)
    with pytest.raises(DriverError, match=says):
        SlewTable(table.slew, table.ramp, levels, times, current, table.capacitance)


def test_the_forced_runs_must_fill_the_slews_and_levels():
    runs = [{"time": [0.0, 1e-12], "current": [0.0, 1e-4]}] * 5
    with pytest.raises(DriverError, match="5 forced runs for 2 slews and 3 levels"):
        assemble(runs, [1e-11, 2e-11], [0.0, 0.35, 0.7], [], [], True, False, THRESHOLDS, VDD, [0.5])


def test_shorter_runs_hold_their_last_value():
    times, current = common_times([{"time": [0.0, 1.0, 2.0], "current": [0.0, 1.0, 3.0]},
                                   {"time": [0.0, 1.0], "current": [5.0, 4.0]}])
    assert list(times) == [0.0, 1.0, 2.0]
    assert current.tolist() == [[0.0, 1.0, 3.0], [5.0, 4.0, 4.0]]


@pytest.mark.parametrize("sides, chosen", [([[0, 1, 1], [1, 0, 2]], 1), ([[2, 2, 0], [0, 1, 1]], 0),
                                           ([[1, 0]], 0)])
def test_the_side_state_held_at_most_points_is_chosen(sides, chosen):
    assert chosen_side(sides) == chosen


def point(delay, transition, reference=(100e-12, 50e-12)):
    return check.Point(20e-12, 1e-15, False, delay, transition, *reference)


@pytest.mark.parametrize("delay, transition, misses", [
    (102.49e-12, 50e-12, False), (102.51e-12, 50e-12, True), (97.49e-12, 50e-12, True),
    (100e-12, 51.24e-12, False), (100e-12, 51.26e-12, True),
])
def test_the_gate_bound_is_two_and_a_half_percent(delay, transition, misses):
    assert point(delay, transition).misses() is misses


@pytest.mark.parametrize("delay, misses", [(10.99e-12, False), (11.01e-12, True)])
def test_the_gate_bound_is_one_picosecond_on_short_delays(delay, misses):
    assert point(delay, 20e-12, (10e-12, 20e-12)).misses() is misses


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_point_is_found_in_either_order(order):
    points = [point(101e-12, 50e-12), point(100e-12, 51e-12)]
    chosen = [points[k] for k in order]
    assert check.worst(chosen) is points[1]


def test_no_point_is_no_worst():
    with pytest.raises(ValueError):
        check.worst([])


def judged(tmp_path, checks, rows=""):
    path = tmp_path / "pending"
    path.write_text(rows)
    return check.judge(checks, path)


def test_a_miss_fails_unless_its_row_states_it(tmp_path):
    arc = check.ArcCheck("INVx8_ASAP7_75t_R/A-negative_unate-rise", [point(100e-12, 50e-12), point(104e-12, 50e-12)])
    status, lines, leave_out = judged(tmp_path, [arc])
    assert status == 1 and leave_out == [arc.item]
    assert lines[0].startswith(f"FAIL {arc.item}: 1 of 2 points: {check.MISS}; worst at 20 ps")
    row = f"{check.PREFIX}{arc.item} {check.MISS}: delay +4.000%, slew +0.000%\n"
    status, lines, _ = judged(tmp_path, [arc], row)
    assert status == 0 and lines[0].startswith(f"listed miss {arc.item}")
    status, lines, _ = judged(tmp_path, [arc], row.replace("+4.000%", "+3.000%"))
    assert status == 1


def test_a_passing_arc_prints_its_worst_point(tmp_path):
    arc = check.ArcCheck("INVx8_ASAP7_75t_R/A-negative_unate-fall", [point(101e-12, 50e-12)])
    status, lines, _ = judged(tmp_path, [arc])
    assert status == 0 and lines == [f"pass {arc.item}: worst " + check.point_line(arc.points[0])]


@pytest.mark.parametrize("arc", [check.ArcCheck("X/A-rise"), check.ArcCheck("X/A-rise", problem="cannot be solved")])
def test_an_arc_that_was_not_compared_fails(tmp_path, arc):
    status, lines, _ = judged(tmp_path, [arc])
    assert status == 1 and lines[0].startswith("FAIL X/A-rise")


def test_an_item_name_holds_no_space():
    from kupole.char.arcs import Group
    group = Group("A", "positive_unate", ((("B", False),),), "!B")
    assert check.item_name(group, "rise") == "A-positive_unate-when-!B-rise"
    assert check.item_name(Group("A1", "negative_unate", (), "(A2 & B1) | (A2 & !B1)"), "fall") == \
        "A1-negative_unate-when-(A2&B1)|(A2&!B1)-fall"


def test_thinning_keeps_the_current_within_its_share():
    from kupole.char.driver import thinned
    times = np.linspace(0, 1e-10, 201)
    current = np.array([np.tanh((times - 5e-11) / 5e-12) * scale for scale in (1e-4, -3e-4, 2e-4)])
    kept, values = thinned(times, current, 1e-3)
    assert kept[0] == times[0] and kept[-1] == times[-1] and len(kept) < 60
    error = max(np.abs(np.interp(times, kept, row) - full).max() for row, full in zip(values, current))
    assert error <= 1e-3 * 3e-4
    assert len(thinned(times, current, 1e-4)[0]) > len(kept)


def test_a_threshold_beyond_where_the_solution_ends_fails():
    driver = Driver(VDD, False, True, SHARE, [resistor(20e-12, 1e-3)])
    with pytest.raises(DriverError, match="where the solution ends"):
        driver.measure(20e-12, 1e-15, {**THRESHOLDS, "slew_upper_rise": 0.95})
    assert driver.measure(20e-12, 1e-15, {**THRESHOLDS, "slew_upper_rise": 0.94})[1] > 0


def test_a_cell_without_models_fails_each_arc_without_a_run(kit):
    from types import SimpleNamespace

    from kupole.char import arcs
    cell = "INVx8_ASAP7_75t_R"
    found = [SimpleNamespace(pin=group.pin, sense=group.sense, when=group.when, drivers={})
             for group in arcs.groups(kit.function(cell))]
    library = SimpleNamespace(path=SimpleNamespace(name="test.ecsm.lib"), cells={cell: found})
    checks = check.check_cell(None, kit, cell, library, {cell: ([5, 10], [1.0, 2.0])})
    assert [(item.item, item.problem) for item in checks] == [
        (f"{cell}/A-negative_unate-rise", check.ABSENT), (f"{cell}/A-negative_unate-fall", check.ABSENT)]
