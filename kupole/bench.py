"""kupole bench: CPU seconds per table point of two step policies at an equal worst error.

Both policies run through the same in-process ngspice on the kit grid of one table of each bench
cell, and both stop when the output reaches the last ECSM fraction, found by a first reference run
at a quarter of the smaller of our step and slew/8. Ours takes its step limit from the table's
corners (kupole.char.points), whose coarse runs are charged to it; it is run and timed once.
CharLib's documented policy takes a step of slew/8 with trtol=1 and an end time of 1000 times the
slew, which its autostop cuts at its last measurement. CharLib's step is halved from slew/8, to at
most slew/512. At each of its steps slew/count, both policies' runs are held against references at
a quarter of the smaller of our step and slew/count at each point, so the reference is finer than
both; a reference run is made once a point and step. The CPU ratio is taken at the first step
where CharLib's worst delay and slew errors are both no larger than ours against that step's
references. The cost of a fresh `ngspice -b` process per point, with our policy's analysis to its
own stop time, is its own row. Each cell runs in a process of its own, whose CPU seconds its figures are.

The driver model's cost is a second table: the forced sweep of the same table at the kit's slews and
every held level, through the same ngspice, and the runs that the driver gate adds at slew midpoints.
"""

import functools
import json
import math
import multiprocessing
import resource
import subprocess
import time
from pathlib import Path

from kupole.char import arcs, decks, forced
from kupole.char.decks import FEMTO, PICO
from kupole.char.points import STOP_DOUBLINGS, corner_point, edges, step_plan
from kupole.check.driver import midpoints
from kupole.kit import Kit
from kupole.measure import MeasureError, crossing, level
from kupole.report import commit
from kupole.spice import BUILD, NgSpice, jobs, write_whole

CELLS = tuple(f"{name}_ASAP7_75t_R" for name in ("INVx8", "BUFx4", "NAND2x1p5", "AOI22xp5", "XOR2xp5", "MAJIxp5"))
GOAL = 3.0
CHARLIB_STEPS_PER_SLEW = (8, 16, 32, 64, 128, 256, 512)
CHARLIB_END = 1000
CHARLIB_TRTOL = 1
REFERENCE_STEP = 0.25
ROW_FIELDS = ("cpu_per_point", "worst_delay", "worst_slew", "our_worst_delay", "our_worst_slew",
              "reference_per_slew", "reference_share")


class BenchError(RuntimeError):
    pass


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure_edges(spice, context):
    """Delay and slew of the run just made."""
    _, delay, slew = edges(spice.vector("time"), spice.vector(context["input_node"]),
                           spice.vector(context["output_node"]), context)
    return {"delay": delay, "slew": slew}


def level_time(spice, context):
    """When the output of the run just made reaches the last ECSM fraction."""
    target = level(context["ecsm_fractions"][-1], context["output_rising"], 0.0, context["vdd"])
    return crossing(spice.vector("time"), spice.vector(context["output_node"]), target, context["output_rising"],
                    context["start"])


def run_point(spice, point, context, step, stop, trtol=None, until=False):
    """Edges of one run, and with `until` also the time its output reaches the last ECSM fraction."""
    for name, value in point.items():
        spice.command(f"alterparam {name}={value!r}")
    settings = () if trtol is None else (f"option trtol={trtol}",)
    try:
        spice.analysis(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", context["name"], settings)
        edges = measure_edges(spice, context)
        return (edges, level_time(spice, context)) if until else edges
    finally:
        spice.command("destroy all")


def bench_sweep(kit, cell):
    """The first table of `cell`, its kit grid, its points in seconds and farads, and its corners' sweep."""
    function = kit.function(cell)
    table = arcs.tables(function)[0]
    slews, loads = kit.index(cell)
    points = [{"slew": slew * PICO, "cload": load * FEMTO} for slew in slews for load in loads]
    corner_list = decks.corner_points(points)
    sweep = decks.arc_sweep(kit, cell, function, kit.header(cell), table, corner_list)
    return table, slews, loads, points, corner_list, sweep


def bench_cell(spice, cell, kit, folder):
    """Figures of our policy, of CharLib's at each step it is refined to, and the fresh-process row
    on the first table of `cell`, in `spice`.

    The first reference run of each point finds when its output reaches the last ECSM fraction; both
    policies then run to that time, as a tool that stops at its last measurement does. Each CharLib
    step is held, with our runs, against references at a quarter of the smaller step at each point."""
    table, slews, loads, points, corner_list, sweep = bench_sweep(kit, cell)
    context = {**sweep.context, "name": f"bench {cell} {table.name}: "}
    spice.circuit(sweep.deck.splitlines())

    begun = time.process_time()
    corner_results = []
    for point in corner_list:
        for name, value in point.items():
            spice.command(f"alterparam {name}={value!r}")
        corner_results.append(corner_point(spice, point, context))
        spice.command("destroy all")
    corners = decks.corners(corner_list, corner_results)
    corner_cpu = time.process_time() - begun
    measured = {**context, "corners": corners}
    plans = [step_plan(point, measured)[1:] for point in points]
    steps = [step for step, _ in plans]

    # first reference: the stop times
    kept = {}
    ends, stops = [], []
    first_steps = reference_steps(steps, charlib_steps(points, CHARLIB_STEPS_PER_SLEW[0]))
    for index, (point, step) in enumerate(zip(points, first_steps)):
        stop = plans[index][1]
        for _ in range(STOP_DOUBLINGS):
            try:
                edges, end = run_point(spice, point, context, step, stop, until=True)
                break
            except MeasureError:
                stop *= 2
        else:
            raise BenchError(f"{cell} at {point}: the reference run does not reach the last ECSM fraction")
        kept[index, step] = edges
        ends.append(end)
        stops.append(stop)

    def reference_run(index, step):
        return run_point(spice, points[index], context, step, stops[index])

    our_runs, our_cpu = time_policy(spice, points, steps, ends, context, None)
    ours = {"cpu_per_point": our_cpu + corner_cpu / len(points)}

    def charlib(steps_per_slew):
        policy_steps = charlib_steps(points, steps_per_slew)
        reference = references(reference_run, steps, policy_steps, kept)
        runs, cpu = time_policy(spice, points, policy_steps, ends, context, CHARLIB_TRTOL)
        return {"cpu_per_point": cpu, **worst_errors(runs, reference),
                **worst_errors(our_runs, reference, "our_"), **reference_figures(points, steps, policy_steps)}

    figures = {"cell": cell, "table": table.name, "points": len(points), "grid": [len(slews), len(loads)],
               "ours": ours, "charlib": refine(charlib, ours)}
    figures["reference_runs"] = len(kept)
    figures["fresh_cpu_per_point"] = fresh_processes(sweep.deck, points, plans, folder / cell, kit)
    figures["forced"] = forced_figures(spice, cell, kit, table, slews, loads)
    return figures


def forced_figures(spice, cell, kit, table, slews, loads):
    """Runs and CPU seconds of the forced sweep of `table` at `slews` (ps) and every held level, through
    `spice`, and the transistor-level runs that the driver gate adds at the slew midpoints."""
    function, header = kit.function(cell), kit.header(cell)
    before = {**dict(table.side), table.pin: table.input_edge != "rise"}
    leakage = decks.leakage_sweep(kit, cell, function, header)
    spice.command("remcirc")
    spice.circuit(leakage.deck.splitlines())
    for name, value in decks._level_point(before, header.vdd).items():
        spice.command(f"alterparam {name}={value!r}")
    spice.command("reset")
    spice.analysis("op", f"bench {cell} free output: ")
    own = float(spice.vector(leakage.context["output_node"])[0])
    spice.command("destroy all")
    spice.command("remcirc")
    levels = forced.level_grid(header.vdd)
    sweep = forced.driver_sweep(kit, cell, function, header, table, own, [slew * PICO for slew in slews], levels)
    spice.circuit(sweep.deck.splitlines())
    runs = 0
    begun = time.process_time()
    for point in sweep.points:
        for name, value in point.items():
            spice.command(f"alterparam {name}={value!r}")
        spice.command("reset")
        runs += forced.driver_point(spice, point, {**sweep.context, "name": f"bench {cell} forced: "})["runs"]
        spice.command("destroy all")
    cpu = time.process_time() - begun
    spice.command("remcirc")
    sides = len(arcs.groups(function)[0].sides)
    return {"runs": runs, "cpu": cpu, "levels": len(levels), "slews": len(slews),
            "gate_runs": len(midpoints(slews)) * len(loads) * sides}


def charlib_steps(points, steps_per_slew):
    return [point["slew"] / steps_per_slew for point in points]


def reference_steps(our_steps, policy_steps):
    """The reference step of each point: a quarter of the smaller of our step and CharLib's."""
    return [REFERENCE_STEP * min(ours, theirs) for ours, theirs in zip(our_steps, policy_steps)]


def references(run, our_steps, policy_steps, kept):
    """Reference edges of each point for one CharLib step; `run(index, step)` makes a reference run,
    and `kept`, keyed by point index and step, holds those made so far, so a point whose reference
    step is unchanged is not run again."""
    found = []
    for index, step in enumerate(reference_steps(our_steps, policy_steps)):
        if (index, step) not in kept:
            kept[index, step] = run(index, step)
        found.append(kept[index, step])
    return found


def reference_figures(points, our_steps, policy_steps):
    """The coarsest reference step as slew over a count, and the largest share of the smaller
    policy step that a reference step takes."""
    steps = reference_steps(our_steps, policy_steps)
    return {"reference_per_slew": min(point["slew"] / step for point, step in zip(points, steps)),
            "reference_share": max(step / min(ours, theirs)
                                   for step, ours, theirs in zip(steps, our_steps, policy_steps))}


def time_policy(spice, points, steps, ends, context, trtol):
    """Edges of each point under one step policy, and its CPU seconds a point."""
    begun = time.process_time()
    found = [run_point(spice, point, context, step, end, trtol) for point, step, end in zip(points, steps, ends)]
    return found, (time.process_time() - begun) / len(points)


def worst_errors(found, reference, prefix=""):
    """Worst relative delay and slew errors of runs `found` against `reference`, point by point."""
    if len(found) != len(reference) or not found:
        raise BenchError(f"{len(found)} runs held against {len(reference)} references")
    return {f"{prefix}worst_{edge}": max(abs(run[edge] - ref[edge]) / ref[edge] for run, ref in zip(found, reference))
            for edge in ("delay", "slew")}


def usable(row, who, fields=ROW_FIELDS):
    """The figures of one row as floats; a missing or garbled figure is a BenchError."""
    try:
        values = {field: float(row[field]) for field in fields}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"bench figures of {who} are incomplete: {error!r}") from error
    if not all(math.isfinite(value) and value >= 0 for value in values.values()) or not values["cpu_per_point"] > 0:
        raise BenchError(f"bench figures of {who} are not usable: {row}")
    return values


def reaches(ours, theirs):
    """Whether worst errors `theirs` (delay, slew) are both no larger than `ours` (delay, slew)."""
    try:
        ours, theirs = [(float(delay), float(slew)) for delay, slew in (ours, theirs)]
    except (TypeError, ValueError) as error:
        raise BenchError(f"worst errors {ours!r} and {theirs!r} are not two pairs of numbers") from error
    if not all(math.isfinite(value) and value >= 0 for value in (*ours, *theirs)):
        raise BenchError(f"worst errors {ours!r} and {theirs!r} are not usable")
    return theirs[0] <= ours[0] and theirs[1] <= ours[1]


def row_reaches(row):
    """Whether CharLib's worst errors in `row` reach ours against the same reference."""
    return reaches((row["our_worst_delay"], row["our_worst_slew"]), (row["worst_delay"], row["worst_slew"]))


def refine(measure, ours, counts=CHARLIB_STEPS_PER_SLEW):
    """CharLib's rows, one a step of slew/count for each of `counts` in turn, up to the first whose
    worst delay and slew errors reach ours against that row's reference; `measure(count)` gives a
    row's figures, ours among them."""
    ours = usable(ours, "ours", ("cpu_per_point",))
    rows = []
    for count in counts:
        row = {"steps_per_slew": count, **usable(measure(count), f"CharLib at slew/{count}")}
        row["ratio"] = row["cpu_per_point"] / ours["cpu_per_point"]
        row["reaches"] = row_reaches(row)
        rows.append(row)
        if row["reaches"]:
            break
    return rows


def judge(figures):
    """(ratio, reached, met) of one cell's figures: the CPU ratio at CharLib's last step, whether that
    step reaches our worst errors against its reference (else the ratio is only a lower bound), and
    whether the goal is met. A missing or garbled figure, or a reference no finer than a quarter of
    both policies' steps, is a BenchError."""
    cell = figures.get("cell", "a cell")
    ours = usable(figures.get("ours", {}), f"{cell} ours", ("cpu_per_point",))
    rows = figures.get("charlib")
    if not isinstance(rows, list) or not rows:
        raise BenchError(f"bench figures of {cell} have no CharLib row")
    counts = [row.get("steps_per_slew") if isinstance(row, dict) else None for row in rows]
    if counts != list(CHARLIB_STEPS_PER_SLEW[:len(rows)]):
        raise BenchError(f"bench figures of {cell}: CharLib's steps are not slew/8 halved in turn: {counts}")
    for row in rows:
        values = usable(row, f"{cell} CharLib at slew/{row['steps_per_slew']}")
        if values["reference_share"] > REFERENCE_STEP:
            raise BenchError(f"bench figures of {cell}: at CharLib's slew/{row['steps_per_slew']} a reference step "
                             f"is {values['reference_share']:g} of the smaller policy step, over {REFERENCE_STEP:g}")
    reached = [row_reaches(row) for row in rows]
    if any(reached[:-1]):
        raise BenchError(f"bench figures of {cell}: CharLib's steps go on past the first that reaches our error")
    if not reached[-1] and rows[-1]["steps_per_slew"] != CHARLIB_STEPS_PER_SLEW[-1]:
        raise BenchError(f"bench figures of {cell}: CharLib's steps stop at slew/{rows[-1]['steps_per_slew']} "
                         f"short of our error")
    ratio = float(rows[-1]["cpu_per_point"]) / ours["cpu_per_point"]
    return ratio, reached[-1], reached[-1] and ratio >= GOAL


def fresh_deck(deck, point, step, stop):
    """The deck with the point's parameters and our policy's analysis, for ngspice -b."""
    lines = deck.splitlines()
    lines = [f".param slew={point['slew']:.6g} cload={point['cload']:.6g}"
             if line.startswith(".param slew=") else line for line in lines]
    control = [".control", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", ".endc"]
    return "\n".join(lines[:-1] + control + [".end", ""])


def fresh_processes(deck, points, plans, folder, kit):
    (folder / ".spiceinit").write_text(f"osdi {kit.osdi}\n")
    spent = 0.0
    for number, (point, (step, stop)) in enumerate(zip(points, plans)):
        path = folder / f"point{number}.sp"
        path.write_text(fresh_deck(deck, point, step, stop))
        before = children_cpu()
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        spent += children_cpu() - before
        if done.returncode != 0 or "error" in done.stderr.lower():
            raise BenchError(f"ngspice -b {path} failed: {done.stderr.strip()[-400:]}")
    return spent / len(points)


def report_lines(figures):
    """The printed table of one cell's judged figures."""
    width = (20, 15, 11, 15, 14, 11, 10)

    def line(*cells):
        return "  " + "".join(f"{cell:<{size}}" for cell, size in zip(cells, width + (0,))).rstrip()

    def share(value):
        return f"{100 * value:.4f}%"

    lines = [f"{figures['cell']} {figures['table']}, {figures['points']} points "
             f"({figures['grid'][0]} x {figures['grid'][1]}), worst errors over the table against each row's "
             f"reference, a run at a quarter of the smaller step at each point:",
             line("policy", "CPU s a point", "over ours", "CharLib delay", "CharLib slew", "our delay", "our slew",
                  "reference"),
             line("ours", f"{figures['ours']['cpu_per_point']:.4f}", "1.00")]
    for row in figures["charlib"]:
        lines.append(line(f"CharLib slew/{row['steps_per_slew']}", f"{row['cpu_per_point']:.4f}",
                          f"{row['ratio']:.2f}", share(row["worst_delay"]), share(row["worst_slew"]),
                          share(row["our_worst_delay"]), share(row["our_worst_slew"]),
                          f"slew/{row['reference_per_slew']:.0f} or finer"))
    lines.append(line("ngspice -b a point", f"{figures['fresh_cpu_per_point']:.4f}",
                      "(our policy, a process each)"))
    held = figures["forced"]
    lines.append(f"  forced sweep: {held['runs']} runs at {held['slews']} slews and {held['levels']} levels, "
                 f"{held['cpu']:.2f} CPU s; the driver gate adds {held['gate_runs']} runs at slew midpoints")
    last = figures["charlib"][-1]["steps_per_slew"]
    if figures["reached"]:
        lines.append(f"  CharLib reaches our worst errors at slew/{last}: {figures['ratio']:.2f} times our CPU "
                     f"(goal {GOAL:g}): {'met' if figures['met'] else 'missed'}")
    else:
        lines.append(f"  CharLib does not reach our worst errors by slew/{last}: at least {figures['ratio']:.2f} "
                     f"times our CPU there (goal {GOAL:g}): not measured at an equal error")
    return lines


def report_text(results, run):
    """The Markdown report of the judged figures of every cell, and the run that made them."""
    lines = ["# Step policy bench", "",
             f"Made by `{run['command']}` at commit {run['commit']} on {run['date']}, {run['processes']} "
             f"{'cell' if run['processes'] == 1 else 'cells'} at a time, each in a process of its own.", "",
             "The bench gives the CPU seconds a table point of two step policies on the first table of each "
             "cell at the kit grid, through the same in-process ngspice: ours, and CharLib's documented one (a "
             "step of slew/8 with trtol=1), whose step is halved, to at most slew/512, until its worst delay and "
             "slew errors over the table are no larger than ours against references at a quarter of the smaller "
             "step. The ratio is a measured figure, which moves with the machine's load, not a gate; where "
             "CharLib does not reach our errors by slew/512 it is a lower bound. The fresh-process column is an "
             "`ngspice -b` process a point under our policy.", "",
             "| cell | table | points | our CPU s a point | CharLib's step | CharLib's CPU s a point | ratio "
             "| fresh-process CPU s a point | ratio is |",
             "|---|---|---|---|---|---|---|---|---|"]
    for figures in results:
        last = figures["charlib"][-1]
        lines.append(f"| {figures['cell']} | {figures['table']} | {figures['points']} "
                     f"| {figures['ours']['cpu_per_point']:.4f} | slew/{last['steps_per_slew']} "
                     f"| {last['cpu_per_point']:.4f} | {figures['ratio']:.2f} | {figures['fresh_cpu_per_point']:.4f} "
                     f"| {'at an equal error' if figures['reached'] else 'a lower bound'} |")
    lines += ["", "The driver model's forced sweep of the same table, at the kit's slews and every held level, and the "
              "transistor-level runs that the driver gate adds at the slew midpoints of that table (every side "
              "state of its timing group):", "",
              "| cell | table | forced runs | slews | levels kept | CPU s of the sweep | CPU s a run | gate runs at slew midpoints |",
              "|---|---|---|---|---|---|---|---|"]
    for figures in results:
        held = figures["forced"]
        lines.append(f"| {figures['cell']} | {figures['table']} | {held['runs']} | {held['slews']} | {held['levels']} "
                     f"| {held['cpu']:.2f} | {held['cpu'] / held['runs']:.4f} | {held['gate_runs']} |")
    return "\n".join(lines) + "\n"


def measure_cell(cell, folder):
    """The judged figures of `cell`, in a process of its own: libngspice keeps global state, and the
    CPU seconds are this process's."""
    kit = Kit()
    spice = NgSpice(folder)
    spice.command(f"osdi {kit.osdi}")
    try:
        figures = bench_cell(spice, cell, kit, folder)
    except MeasureError as error:
        raise BenchError(f"{cell}: {error}") from error
    ratio, reached, met = judge(figures)
    figures.update(ratio=ratio, reached=reached, met=met, goal=GOAL)
    return figures


def measure_cells(cells, folder, processes):
    """The judged figures of each cell in the order of `cells`, one process a cell, `processes` at a
    time; each cell's table is printed as it is done, and the first failure ends them all."""
    found = {}
    with multiprocessing.get_context("spawn").Pool(processes, maxtasksperchild=1) as pool:
        for figures in pool.imap_unordered(functools.partial(measure_cell, folder=folder), cells):
            print("\n".join(report_lines(figures)), flush=True)
            found[figures["cell"]] = figures
    return [found[cell] for cell in cells]


def run_bench(cells=CELLS, report=None, command="kupole bench"):
    """Bench `cells`, write build/bench.json and, given `report`, the Markdown report there, each whole
    once every cell is measured."""
    # what this run replaces goes first, so that a failed run leaves nothing stale
    (BUILD / "bench.json").unlink(missing_ok=True)
    if report is not None:
        Path(report).unlink(missing_ok=True)
    kit = Kit()
    # every cell against the kit before any folder or run
    twice = sorted({cell for cell in cells if cells.count(cell) > 1})
    if twice:
        raise BenchError(f"cells named more than once: {', '.join(twice)}")
    for cell in cells:
        bench_sweep(kit, cell)
    processes = min(jobs(), len(cells))
    run = {"command": command, "commit": commit(), "date": time.strftime("%Y-%m-%d"), "processes": processes}
    folder = BUILD / "bench"
    for cell in cells:
        (folder / cell).mkdir(parents=True, exist_ok=True)
    results = measure_cells(list(cells), folder, processes)
    write_whole(BUILD / "bench.json", json.dumps({"run": run, "cells": results}, indent=1))
    if report is not None:
        write_whole(report, report_text(results, run))
    return 0
