import math

import pytest

from kupole.bench import (CHARLIB_STEPS_PER_SLEW, GOAL, BenchError, bench_sweep, fresh_processes, judge,
                          reaches, refine)


OURS = {"cpu_per_point": 0.01, "worst_delay": 0.001, "worst_slew": 0.003}


def row(cpu, delay, slew):
    return {"cpu_per_point": cpu, "worst_delay": delay, "worst_slew": slew}


def stand_in(rows):
    """A measure of CharLib's step that looks its rows up by steps per slew and logs each call."""
    asked = []

    def measure(count):
        asked.append(count)
        return dict(rows[count])
    return measure, asked


@pytest.mark.parametrize("theirs, reached", [
    ((0.0005, 0.004), False),
    ((0.004, 0.002), False),
    ((0.001, 0.003), True),
    ((0.0005, 0.002), True),
    ((0.001, 0.003 * (1 + 1e-9)), False),
    ((0.001 * (1 + 1e-9), 0.003), False),
])
def test_a_step_reaches_our_error_only_with_both_errors_no_larger(theirs, reached):
    assert reaches((0.001, 0.003), theirs) is reached


@pytest.mark.parametrize("ours, theirs", [
    ((0.001, 0.003), (math.nan, 0.002)),
    ((0.001, math.inf), (0.001, 0.002)),
    ((0.001, 0.003), (0.001, -0.002)),
    ((0.001, 0.003), (0.001, None)),
    ((0.001, 0.003), (0.001,)),
    ((0.001, 0.003), ("small", 0.002)),
])
def test_a_garbled_error_pair_fails_the_comparison(ours, theirs):
    with pytest.raises(BenchError):
        reaches(ours, theirs)


def test_the_search_halves_the_step_until_both_errors_reach_ours_and_stops_there():
    measure, asked = stand_in({8: row(0.006, 0.0005, 0.03), 16: row(0.009, 0.002, 0.002),
                               32: row(0.017, 0.001, 0.003), 64: row(0.03, 0.0001, 0.0001)})
    rows = refine(measure, OURS)
    assert asked == [8, 16, 32]
    assert [found["reaches"] for found in rows] == [False, False, True]
    assert [found["ratio"] for found in rows] == pytest.approx([0.6, 0.9, 1.7])
    ratio, reached, met = judge({"cell": "INVx8_ASAP7_75t_R", "ours": OURS, "charlib": rows})
    assert ratio == pytest.approx(1.7) and reached and not met


def test_the_search_stops_at_slew_over_512_and_reports_a_lower_bound():
    measure, asked = stand_in({count: row(0.004 * count / 8, 0.0005, 0.0031) for count in CHARLIB_STEPS_PER_SLEW})
    rows = refine(measure, OURS)
    assert asked == [8, 16, 32, 64, 128, 256, 512] == list(CHARLIB_STEPS_PER_SLEW)
    assert not any(found["reaches"] for found in rows)
    ratio, reached, met = judge({"cell": "INVx8_ASAP7_75t_R", "ours": OURS, "charlib": rows})
    assert ratio == pytest.approx(25.6) and not reached and not met


@pytest.mark.parametrize("charlib_cpu, met", [(0.030001, True), (0.029999, False)])
def test_goal_just_met_and_just_missed_at_the_equal_error_step(charlib_cpu, met):
    measure, _ = stand_in({8: row(0.006, 0.002, 0.03), 16: row(charlib_cpu, 0.001, 0.003)})
    ratio, reached, found = judge({"cell": "INVx8_ASAP7_75t_R", "ours": OURS, "charlib": refine(measure, OURS)})
    assert reached and found is met and (ratio >= GOAL) is met


@pytest.mark.parametrize("damage", [
    lambda found: found.pop("worst_slew"),
    lambda found: found.update(cpu_per_point="fast"),
    lambda found: found.update(worst_delay=math.nan),
    lambda found: found.update(cpu_per_point=0.0),
    lambda found: found.update(worst_slew=-0.1),
])
def test_a_missing_or_garbled_measurement_fails_the_search(damage):
    damaged = row(0.009, 0.002, 0.002)
    damage(damaged)
    measure, asked = stand_in({8: row(0.006, 0.002, 0.03), 16: damaged, 32: row(0.017, 0.001, 0.003)})
    with pytest.raises(BenchError, match="slew/16"):
        refine(measure, OURS)
    assert asked == [8, 16]
    with pytest.raises(BenchError, match="ours"):
        refine(stand_in({8: row(0.006, 0.002, 0.03)})[0], damaged)


def judged_rows():
    measure, _ = stand_in({8: row(0.006, 0.002, 0.03), 16: row(0.04, 0.001, 0.003)})
    return {"cell": "INVx8_ASAP7_75t_R", "ours": dict(OURS), "charlib": refine(measure, OURS)}


@pytest.mark.parametrize("damage", [
    lambda found: found.pop("charlib"),
    lambda found: found.update(charlib=[]),
    lambda found: found["ours"].pop("worst_delay"),
    lambda found: found["charlib"][0].update(worst_slew=math.inf),
    lambda found: found["charlib"][0].update(steps_per_slew=12),
    lambda found: found["charlib"].pop(),
    lambda found: found["charlib"][0].update(worst_delay=0.0005, worst_slew=0.002),
])
def test_missing_garbled_or_unfinished_figures_fail_the_verdict(damage):
    assert judge(judged_rows())[1:] == (True, True)
    found = judged_rows()
    damage(found)
    with pytest.raises(BenchError):
        judge(found)


def test_the_bench_sweeps_the_kit_grid_in_seconds_and_farads(kit):
    table, slews, loads, points, _, sweep = bench_sweep(kit, "INVx8_ASAP7_75t_R")
    assert (slews, loads) == kit.index("INVx8_ASAP7_75t_R")
    assert len(points) == len(slews) * len(loads)
    assert points[0] == pytest.approx({"slew": slews[0] * 1e-12, "cload": loads[0] * 1e-15})
    assert points[-1] == pytest.approx({"slew": slews[-1] * 1e-12, "cload": loads[-1] * 1e-15})
    assert f".param slew={slews[0] * 1e-12:.6g} cload={loads[0] * 1e-15:.6g}" in sweep.deck


def test_a_fresh_process_runs_each_point_and_a_failed_one_fails_the_bench(kit, tmp_path):
    _, _, _, points, _, sweep = bench_sweep(kit, "INVx8_ASAP7_75t_R")
    spent = fresh_processes(sweep.deck, points[:1], [(1e-12, 100e-12)], tmp_path, kit)
    assert math.isfinite(spent) and spent >= 0
    assert "tran 1e-12 1e-10 0 1e-12" in (tmp_path / "point0.sp").read_text()
    garbled = sweep.deck.replace(".param slew=", ".include nofile.sp\n.param slew=", 1)
    with pytest.raises(BenchError, match="ngspice -b"):
        fresh_processes(garbled, points[:1], [(1e-12, 100e-12)], tmp_path, kit)
