"""make bench: CPU seconds per table point and worst error of two step policies, side by side.

Both policies run through the same in-process ngspice on the kit grid of one table of each bench
cell, and both stop when the output reaches the last ECSM fraction, found by a reference run at a
quarter of the smaller of the two steps that they are held against. Ours takes its step limit
from the table's corners (kupole.char.points), whose coarse runs are charged to it; CharLib's
documented policy takes a step of slew/8 with trtol=1 and an end time of 1000 times the slew,
which its autostop cuts at its last measurement. The cost of a fresh `ngspice -b` process per
point, with our policy's analysis to its own stop time, is its own row.
"""

import json
import math
import resource
import subprocess
import time

from kupole.char import arcs, decks
from kupole.char.decks import FEMTO, PICO
from kupole.char.points import STOP_DOUBLINGS, corner_point, edges, step_plan
from kupole.kit import Kit
from kupole.measure import MeasureError, crossing, level
from kupole.spice import BUILD, NgSpice

CELLS = ("INVx8_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R")
GOAL = 3.0
POLICIES = ("ours", "charlib")
CHARLIB_STEPS_PER_SLEW = 8
CHARLIB_END = 1000
CHARLIB_TRTOL = 1
REFERENCE_STEP = 0.25
FIELDS = ("cpu_per_point", "worst_delay", "worst_slew")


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
    """Figures of both policies and the fresh-process row on the first table of `cell`, in `spice`.

    The reference run of each point finds when its output reaches the last ECSM fraction; both
    policies then run to that time, as a tool that stops at its last measurement does."""
    table, slews, loads, points, corner_list, sweep = bench_sweep(kit, cell)
    context = {**sweep.context, "name": f"bench {cell} {table.name}: "}
    spice.circuit(sweep.deck.splitlines())

    begun = time.process_time()
    corner_results = []
    for point in corner_list:
        for name, value in point.items():
            spice.command(f"alterparam {name}={value!r}")
        spice.command("reset")
        corner_results.append(corner_point(spice, point, context))
        spice.command("destroy all")
    corners = decks.corners(corner_list, corner_results)
    cpu = {"ours": time.process_time() - begun}
    measured = {**context, "corners": corners}
    plans = [step_plan(point, measured)[1:] for point in points]
    steps = {"ours": [step for step, _ in plans],
             "charlib": [point["slew"] / CHARLIB_STEPS_PER_SLEW for point in points]}
    reference, ends = [], []
    for point, ours, theirs in zip(points, steps["ours"], steps["charlib"]):
        stop = step_plan(point, measured)[2]
        for _ in range(STOP_DOUBLINGS):
            try:
                edges, end = run_point(spice, point, context, REFERENCE_STEP * min(ours, theirs), stop, until=True)
                break
            except MeasureError:
                stop *= 2
        else:
            raise BenchError(f"{cell} at {point}: the reference run does not reach the last ECSM fraction")
        reference.append(edges)
        ends.append(end)
    found = {}
    for policy, trtol in (("ours", None), ("charlib", CHARLIB_TRTOL)):
        begun = time.process_time()
        found[policy] = [run_point(spice, point, context, step, end, trtol)
                         for point, step, end in zip(points, steps[policy], ends)]
        cpu[policy] = cpu.get(policy, 0.0) + time.process_time() - begun

    figures = {"cell": cell, "table": table.name, "points": len(points), "grid": [len(slews), len(loads)]}
    for policy in POLICIES:
        figures[policy] = {
            "cpu_per_point": cpu[policy] / len(points),
            "worst_delay": max(abs(run["delay"] - ref["delay"]) / ref["delay"]
                               for run, ref in zip(found[policy], reference)),
            "worst_slew": max(abs(run["slew"] - ref["slew"]) / ref["slew"]
                              for run, ref in zip(found[policy], reference)),
        }
    figures["fresh_cpu_per_point"] = fresh_processes(sweep.deck, points, plans, folder / cell, kit)
    return figures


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


def judge(figures):
    """(ratio, met) of one cell's figures; a missing or garbled figure is a BenchError."""
    try:
        values = {policy: {field: float(figures[policy][field]) for field in FIELDS} for policy in POLICIES}
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"bench figures of {figures.get('cell', 'a cell')} are incomplete: {error!r}") from error
    for policy, row in values.items():
        if not all(math.isfinite(value) and value >= 0 for value in row.values()) or not row["cpu_per_point"] > 0:
            raise BenchError(f"bench figures of {figures.get('cell')} for {policy} are not usable: {row}")
    ours, theirs = values["ours"], values["charlib"]
    ratio = theirs["cpu_per_point"] / ours["cpu_per_point"]
    no_worse = ours["worst_delay"] <= theirs["worst_delay"] and ours["worst_slew"] <= theirs["worst_slew"]
    return ratio, ratio >= GOAL and no_worse


def run_bench(cells=CELLS):
    kit = Kit()
    folder = BUILD / "bench"
    folder.mkdir(parents=True, exist_ok=True)
    results = []
    # one libngspice a process: the cells share it, one circuit at a time
    spice = NgSpice(folder)
    spice.command(f"osdi {kit.osdi}")
    for number, cell in enumerate(cells):
        (folder / cell).mkdir(parents=True, exist_ok=True)
        if number:
            spice.command("remcirc")
        try:
            figures = bench_cell(spice, cell, kit, folder)
        except MeasureError as error:
            raise BenchError(f"{cell}: {error}") from error
        ratio, met = judge(figures)
        figures.update(ratio=ratio, met=met, goal=GOAL)
        results.append(figures)
        print(f"{cell} {figures['table']}, {figures['points']} points ({figures['grid'][0]} x {figures['grid'][1]}):")
        print("  policy             CPU s a point   worst delay   worst slew")
        for policy, label in (("ours", "ours"), ("charlib", "CharLib")):
            row = figures[policy]
            delay = f"{100 * row['worst_delay']:.4f}%"
            print(f"  {label:<18} {row['cpu_per_point']:<15.4f} {delay:<13} {100 * row['worst_slew']:.4f}%")
        print(f"  ngspice -b a point {figures['fresh_cpu_per_point']:.4f} (our policy, a process each)")
        print(f"  CharLib over ours: {ratio:.2f} times the CPU (goal {GOAL:g} at an equal or smaller worst "
              f"error): {'met' if met else 'missed'}")
    (BUILD / "bench.json").write_text(json.dumps(results, indent=1))
    return 0
