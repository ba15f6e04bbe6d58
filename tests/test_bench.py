import math

import pytest

from kupole.bench import GOAL, BenchError, bench_sweep, fresh_processes, judge


def figures(ours_cpu=0.01, charlib_cpu=0.03, ours_error=0.001, charlib_error=0.002):
    return {"cell": "INVx8_ASAP7_75t_R",
            "ours": {"cpu_per_point": ours_cpu, "worst_delay": ours_error, "worst_slew": ours_error},
            "charlib": {"cpu_per_point": charlib_cpu, "worst_delay": charlib_error, "worst_slew": charlib_error}}


@pytest.mark.parametrize("charlib_cpu, met", [(0.0301, True), (0.0299, False)])
def test_goal_just_met_and_just_missed(charlib_cpu, met):
    ratio, found = judge(figures(charlib_cpu=charlib_cpu))
    assert ratio == pytest.approx(charlib_cpu / 0.01) and found is met
    assert (ratio >= GOAL) is met


@pytest.mark.parametrize("ours_error, charlib_error, met", [(0.001, 0.002, True), (0.002, 0.001, False)])
def test_goal_needs_an_equal_or_smaller_worst_error(ours_error, charlib_error, met):
    assert judge(figures(ours_error=ours_error, charlib_error=charlib_error))[1] is met


@pytest.mark.parametrize("damage", [
    lambda found: found.pop("charlib"),
    lambda found: found["ours"].pop("worst_slew"),
    lambda found: found["ours"].update(cpu_per_point="fast"),
    lambda found: found["charlib"].update(worst_delay=math.nan),
    lambda found: found["ours"].update(cpu_per_point=0.0),
    lambda found: found["charlib"].update(worst_slew=-0.1),
])
def test_a_missing_or_garbled_figure_fails_the_bench(damage):
    found = figures()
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
