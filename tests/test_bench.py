import concurrent.futures
import json
import math
import multiprocessing
import time

import pytest

from kupole import bench
from kupole.bench import (CELLS, CHARLIB_STEPS_PER_SLEW, GOAL, REFERENCE_STEP, BenchError, bench_cell,
                          bench_sweep, charlib_steps, fresh_processes, judge, reaches, reference_figures, references,
                          refine, report_lines, report_text, row_reaches, usable, worst_errors)
from kupole.char import arcs
from kupole.kit import Kit
from kupole.report import commit
from kupole.spice import NgSpice


OURS = {"cpu_per_point": 0.01}


def row(cpu, delay, slew, ours=(0.001, 0.003), share=REFERENCE_STEP):
    return {"cpu_per_point": cpu, "worst_delay": delay, "worst_slew": slew, "our_worst_delay": ours[0],
            "our_worst_slew": ours[1], "reference_per_slew": 64.0, "reference_share": share}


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


@pytest.mark.parametrize("past", [(0.001 * (1 + 1e-9), 0.003), (0.001, 0.003 * (1 + 1e-9))])
def test_a_step_just_past_our_error_on_delay_or_slew_goes_on_halving(past):
    measure, asked = stand_in({8: row(0.006, *past), 16: row(0.009, 0.001, 0.003)})
    rows = refine(measure, OURS)
    assert asked == [8, 16] and [found["reaches"] for found in rows] == [False, True]


def test_each_step_is_held_against_our_errors_at_its_own_reference():
    measure, asked = stand_in({8: row(0.006, 0.0008, 0.002, ours=(0.0005, 0.003)),
                               16: row(0.009, 0.0008, 0.002, ours=(0.0009, 0.0019)),
                               32: row(0.017, 0.0008, 0.002, ours=(0.0008, 0.002))})
    rows = refine(measure, OURS)
    assert asked == [8, 16, 32] and [found["reaches"] for found in rows] == [False, False, True]
    assert judge({"cell": "INVx8_ASAP7_75t_R", "ours": OURS, "charlib": rows})[1]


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
    lambda found: found.pop("our_worst_delay"),
    lambda found: found.update(cpu_per_point="fast"),
    lambda found: found.update(worst_delay=math.nan),
    lambda found: found.update(our_worst_slew=math.inf),
    lambda found: found.update(cpu_per_point=0.0),
    lambda found: found.update(worst_slew=-0.1),
    lambda found: found.update(reference_share=None),
])
def test_a_missing_or_garbled_measurement_fails_the_search(damage):
    damaged = row(0.009, 0.002, 0.002)
    damage(damaged)
    measure, asked = stand_in({8: row(0.006, 0.002, 0.03), 16: damaged, 32: row(0.017, 0.001, 0.003)})
    with pytest.raises(BenchError, match="slew/16"):
        refine(measure, OURS)
    assert asked == [8, 16]


@pytest.mark.parametrize("ours", [{}, {"cpu_per_point": 0.0}, {"cpu_per_point": "fast"}])
def test_a_missing_or_garbled_cpu_of_ours_fails_the_search(ours):
    with pytest.raises(BenchError, match="ours"):
        refine(stand_in({8: row(0.006, 0.002, 0.03)})[0], ours)


def judged_rows():
    measure, _ = stand_in({8: row(0.006, 0.002, 0.03), 16: row(0.04, 0.001, 0.003)})
    return {"cell": "INVx8_ASAP7_75t_R", "ours": dict(OURS), "charlib": refine(measure, OURS)}


@pytest.mark.parametrize("damage", [
    lambda found: found.pop("charlib"),
    lambda found: found.update(charlib=[]),
    lambda found: found["ours"].pop("cpu_per_point"),
    lambda found: found["charlib"][0].update(worst_slew=math.inf),
    lambda found: found["charlib"][1].pop("our_worst_slew"),
    lambda found: found["charlib"][0].update(steps_per_slew=12),
    lambda found: found["charlib"].pop(),
    lambda found: found["charlib"].pop(0),
    lambda found: found["charlib"].reverse(),
    lambda found: found["charlib"][0].update(worst_delay=0.0005, worst_slew=0.002),
    lambda found: found["charlib"][0].update(our_worst_delay=0.002, our_worst_slew=0.03),
    lambda found: found["charlib"][1].update(our_worst_delay=0.001 * (1 - 1e-9)),
    lambda found: found["charlib"][1].pop("reference_share"),
    lambda found: found["charlib"][1].update(reference_share=REFERENCE_STEP * (1 + 1e-9)),
    lambda found: found["charlib"][0].update(reference_per_slew="fine"),
])
def test_missing_garbled_or_unfinished_figures_fail_the_verdict(damage):
    assert judge(judged_rows())[1:] == (True, True)
    found = judged_rows()
    damage(found)
    with pytest.raises(BenchError):
        judge(found)


POINTS = [{"slew": 5e-12}, {"slew": 40e-12}, {"slew": 320e-12}]
OUR_STEPS = [0.1e-12, 0.4e-12, 2e-12]


def counting_run():
    made = []

    def run(index, step):
        made.append((index, step))
        return {"delay": index + step, "slew": index - step}
    return run, made


def test_each_row_is_held_against_a_quarter_of_the_smaller_step_at_each_point():
    run, made = counting_run()
    kept = {}
    for count in CHARLIB_STEPS_PER_SLEW:
        policy_steps = charlib_steps(POINTS, count)
        before = len(made)
        found = references(run, OUR_STEPS, policy_steps, kept)
        steps = [REFERENCE_STEP * min(ours, point["slew"] / count) for ours, point in zip(OUR_STEPS, POINTS)]
        assert found == [{"delay": index + step, "slew": index - step} for index, step in enumerate(steps)]
        assert all(step <= REFERENCE_STEP * ours and step <= REFERENCE_STEP * point["slew"] / count
                   for step, ours, point in zip(steps, OUR_STEPS, POINTS))
        assert sorted(made[before:]) == sorted({(index, step) for index, step in enumerate(steps)} - set(made[:before]))
        figures = reference_figures(POINTS, OUR_STEPS, policy_steps)
        assert figures["reference_share"] == REFERENCE_STEP
        assert figures["reference_per_slew"] == pytest.approx(min(point["slew"] / step
                                                                  for point, step in zip(POINTS, steps)))
    assert len(made) == len(set(made)) == len(kept)


def test_a_reference_is_run_again_only_where_its_step_changes():
    run, made = counting_run()
    kept = {}
    # slew/count falls below our step from slew/64, slew/128 and slew/256 on
    for count, runs in ((8, [0, 1, 2]), (16, []), (32, []), (64, [0]), (128, [0, 1]), (256, [0, 1, 2]),
                        (512, [0, 1, 2]), (256, [])):
        before = len(made)
        references(run, OUR_STEPS, charlib_steps(POINTS, count), kept)
        assert [index for index, _ in made[before:]] == runs, count
    assert len(made) == len(kept) == 12


def test_worst_errors_take_the_greatest_of_either_edge_wherever_it_falls():
    reference = [{"delay": 10.0, "slew": 20.0}, {"delay": 20.0, "slew": 10.0}]
    found = [{"delay": 10.5, "slew": 20.2}, {"delay": 20.2, "slew": 9.0}]
    assert worst_errors(found, reference) == pytest.approx({"worst_delay": 0.05, "worst_slew": 0.1})
    assert worst_errors(found[::-1], reference[::-1], "our_") == pytest.approx({"our_worst_delay": 0.05,
                                                                                "our_worst_slew": 0.1})
    with pytest.raises(BenchError):
        worst_errors(found[:1], reference)
    with pytest.raises(BenchError):
        worst_errors([], [])


def test_the_printed_table_sets_our_errors_beside_charlibs_in_each_row():
    figures = {**judged_rows(), "table": "A-none-rise", "points": 49, "grid": [7, 7], "fresh_cpu_per_point": 0.02,
               "forced": {"runs": 217, "cpu": 4.34, "levels": 31, "slews": 7, "gate_runs": 42}}
    ratio, reached, met = judge(figures)
    figures.update(ratio=ratio, reached=reached, met=met)
    lines = report_lines(figures)
    assert lines[3].split() == ["CharLib", "slew/8", "0.0060", "0.60", "0.2000%", "3.0000%", "0.1000%", "0.3000%",
                                "slew/64", "or", "finer"]
    assert lines[-2] == ("  forced sweep: 217 runs at 7 slews and 31 levels, 4.34 CPU s; the driver gate adds 42 runs at "
                         "slew midpoints")
    assert lines[-1] == "  CharLib reaches our worst errors at slew/16: 4.00 times our CPU (goal 3): met"


def test_the_bench_sweeps_the_kit_grid_in_seconds_and_farads(kit):
    table, slews, loads, points, _, sweep = bench_sweep(kit, "INVx8_ASAP7_75t_R")
    assert (slews, loads) == kit.index("INVx8_ASAP7_75t_R")
    assert len(points) == len(slews) * len(loads)
    assert points[0] == pytest.approx({"slew": slews[0] * 1e-12, "cload": loads[0] * 1e-15}, rel=1e-6, abs=0)
    assert points[-1] == pytest.approx({"slew": slews[-1] * 1e-12, "cload": loads[-1] * 1e-15}, rel=1e-6, abs=0)
    assert f".param slew={slews[0] * 1e-12:.6g} cload={loads[0] * 1e-15:.6g}" in sweep.deck


@pytest.mark.parametrize("cell", CELLS)
def test_the_bench_takes_the_first_table_of_each_of_its_cells_with_its_side_state(kit, cell):
    table, _, _, _, _, sweep = bench_sweep(kit, cell)
    assert table == arcs.tables(kit.function(cell))[0]
    rising = table.input_edge == "rise"
    assert f"vin {table.pin} 0 pwl(0 {0 if rising else 0.7:g} {{slew/0.8}} {0.7 if rising else 0:g})" in sweep.deck
    for pin, value in table.side:
        assert f"vside_{pin} {pin} 0 {0.7 if value else 0:g}" in sweep.deck.splitlines()
    if cell.startswith("XOR2xp5"):
        assert (table.pin, table.side, table.sense) == ("A", (("B", True),), "negative_unate")


def test_a_fresh_process_runs_each_point_and_a_failed_one_fails_the_bench(kit, tmp_path):
    _, _, _, points, _, sweep = bench_sweep(kit, "INVx8_ASAP7_75t_R")
    spent = fresh_processes(sweep.deck, points[:1], [(1e-12, 100e-12)], tmp_path, kit)
    assert math.isfinite(spent) and spent >= 0
    assert "tran 1e-12 1e-10 0 1e-12" in (tmp_path / "point0.sp").read_text()
    garbled = sweep.deck.replace(".param slew=", ".include nofile.sp\n.param slew=", 1)
    with pytest.raises(BenchError, match="ngspice -b"):
        fresh_processes(garbled, points[:1], [(1e-12, 100e-12)], tmp_path, kit)


def bench_on_a_grid(folder, cell, slews, loads):
    """bench_cell on a grid of our choosing, in the process that calls it, as measure_cell runs it."""
    kit = Kit()
    kit.index = lambda name: (slews, loads)
    spice = NgSpice(folder)
    spice.command(f"osdi {kit.osdi}")
    (folder / cell).mkdir()
    return bench_cell(spice, cell, kit, folder)


def test_the_bench_runs_one_point_of_each_policy_on_its_own_deck(tmp_path):
    # libngspice keeps global state and changes the working folder, so it runs in a process of its own
    with concurrent.futures.ProcessPoolExecutor(1, mp_context=multiprocessing.get_context("spawn")) as executor:
        figures = executor.submit(bench_on_a_grid, tmp_path, "INVx8_ASAP7_75t_R", [20.0], [5.76]).result()
    assert (figures["table"], figures["points"], figures["grid"]) == ("A-none-rise", 1, [1, 1])
    assert usable(figures["ours"], "ours", ("cpu_per_point",))
    rows = figures["charlib"]
    counts = [row["steps_per_slew"] for row in rows]
    assert counts == list(CHARLIB_STEPS_PER_SLEW[:len(rows)])
    for row in rows:
        assert usable(row, f"slew/{row['steps_per_slew']}")
        assert row["reference_share"] == REFERENCE_STEP
        assert 0 < row["our_worst_delay"] < 0.01 and 0 < row["our_worst_slew"] < 0.01
    assert [row_reaches(row) for row in rows[:-1]] == [False] * (len(rows) - 1)
    ratio, reached, _ = judge(figures)
    assert ratio > 0 and (reached or counts[-1] == CHARLIB_STEPS_PER_SLEW[-1])
    assert 1 <= figures["reference_runs"] <= len(rows)
    assert math.isfinite(figures["fresh_cpu_per_point"]) and figures["fresh_cpu_per_point"] > 0
    assert sorted(path.name for path in (tmp_path / "INVx8_ASAP7_75t_R").glob("*.sp")) == ["point0.sp"]
    held = figures["forced"]
    assert held["levels"] == 31 and held["slews"] == 1 and held["runs"] >= 31 and held["cpu"] > 0
    assert held["gate_runs"] == 0
    figures.update(ratio=ratio, reached=reached)
    run = {"command": "kupole bench --report bench.md", "commit": "0e4c5d3", "date": "2025-12-21", "processes": 1}
    lines = report_text([figures], run).splitlines()
    row = [line for line in lines if line.startswith("| INVx8")][0].strip("|").split("|")
    assert [cell.strip() for cell in row[:3]] == ["INVx8_ASAP7_75t_R", "A-none-rise", "1"]
    assert row[4].strip() == f"slew/{counts[-1]}" and float(row[6]) == pytest.approx(ratio, abs=0.005)


def test_the_bench_writes_its_figures_and_report_whole_once_every_cell_is_measured(tmp_path, monkeypatch):
    cells = ["INVx8_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R"]
    asked = []

    def measured(names, folder, processes):
        asked.append((names, processes, sorted(path.name for path in folder.iterdir())))
        found = []
        for name, charlib in zip(names, ({8: row(0.006, 0.002, 0.03), 16: row(0.04, 0.001, 0.003)},
                                         {count: row(0.004 * count / 8, 0.0005, 0.0031)
                                          for count in CHARLIB_STEPS_PER_SLEW})):
            figures = {"cell": name, "table": "A-none-rise", "points": 49, "grid": [7, 7], "ours": dict(OURS),
                       "charlib": refine(stand_in(charlib)[0], OURS), "fresh_cpu_per_point": 0.02,
                       "forced": {"runs": 217, "cpu": 4.34, "levels": 31, "slews": 7, "gate_runs": 42}}
            ratio, reached, met = judge(figures)
            found.append({**figures, "ratio": ratio, "reached": reached, "met": met})
        return found

    monkeypatch.setattr(bench, "BUILD", tmp_path)
    monkeypatch.setattr(bench, "measure_cells", measured)
    monkeypatch.setenv("KUPOLE_JOBS", "3")
    report = tmp_path / "bench.md"
    assert bench.run_bench(cells, report, "kupole bench --report bench.md") == 0
    assert asked == [(cells, 2, sorted(cells))]
    written = json.loads((tmp_path / "bench.json").read_text())
    assert [figures["cell"] for figures in written["cells"]] == cells
    assert written["run"] == {"command": "kupole bench --report bench.md", "commit": commit(),
                              "date": time.strftime("%Y-%m-%d"), "processes": 2}
    text = report.read_text()
    assert text.startswith("# Step policy bench\n")
    assert (f"Made by `kupole bench --report bench.md` at commit {commit()} on {time.strftime('%Y-%m-%d')}, "
            "2 cells at a time") in text
    assert "not a gate" in text
    rows = [line for line in text.splitlines() if line.startswith("| ") and "_ASAP7_75t_R" in line]
    assert rows == ["| INVx8_ASAP7_75t_R | A-none-rise | 49 | 0.0100 | slew/16 | 0.0400 | 4.00 | 0.0200 "
                    "| at an equal error |",
                    "| AOI22xp5_ASAP7_75t_R | A-none-rise | 49 | 0.0100 | slew/512 | 0.2560 | 25.60 | 0.0200 "
                    "| a lower bound |",
                    "| INVx8_ASAP7_75t_R | A-none-rise | 217 | 7 | 31 | 4.34 | 0.0200 | 42 |",
                    "| AOI22xp5_ASAP7_75t_R | A-none-rise | 217 | 7 | 31 | 4.34 | 0.0200 | 42 |"]
