"""make bench: CPU seconds per table point of two step policies at an equal worst error.

Both policies run through the same in-process ngspice on the kit grid of one table of each bench
cell, and both stop when the output reaches the last ECSM fraction, found by a reference run at a
quarter of the smaller of our step and slew/8 that they are held against. Ours takes its step
limit from the table's corners (kupole.char.points), whose coarse runs are charged to it;
CharLib's documented policy takes a step of slew/8 with trtol=1 and an end time of 1000 times the
slew, which its autostop cuts at its last measurement. CharLib's step is halved from slew/8 until
its worst delay and slew errors are both no larger than ours, to at most slew/512, and the CPU
ratio is taken at the first step that gets there. The cost of a fresh `ngspice -b` process per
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
CHARLIB_STEPS_PER_SLEW = (8, 16, 32, 64, 128, 256, 512)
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
    """Figures of our policy, of CharLib's at each step it is refined to, and the fresh-process row
    on the first table of `cell`, in `spice`.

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
    corner_cpu = time.process_time() - begun
    measured = {**context, "corners": corners}
    plans = [step_plan(point, measured)[1:] for point in points]
    steps = [step for step, _ in plans]
    reference, ends = [], []
    for point, step in zip(points, steps):
        stop = step_plan(point, measured)[2]
        charlib_step = point["slew"] / CHARLIB_STEPS_PER_SLEW[0]
        for _ in range(STOP_DOUBLINGS):
            try:
                edges, end = run_point(spice, point, context, REFERENCE_STEP * min(step, charlib_step), stop,
                                       until=True)
                break
            except MeasureError:
                stop *= 2
        else:
            raise BenchError(f"{cell} at {point}: the reference run does not reach the last ECSM fraction")
        reference.append(edges)
        ends.append(end)
    ours = time_policy(spice, points, steps, ends, context, reference, None)
    ours["cpu_per_point"] += corner_cpu / len(points)

    def charlib(steps_per_slew):
        charlib_steps = [point["slew"] / steps_per_slew for point in points]
        return time_policy(spice, points, charlib_steps, ends, context, reference, CHARLIB_TRTOL)

    figures = {"cell": cell, "table": table.name, "points": len(points), "grid": [len(slews), len(loads)],
               "ours": ours, "charlib": refine(charlib, ours)}
    figures["fresh_cpu_per_point"] = fresh_processes(sweep.deck, points, plans, folder / cell, kit)
    return figures


def time_policy(spice, points, steps, ends, context, reference, trtol):
    """CPU seconds a point and worst delay and slew errors of one step policy against the reference."""
    begun = time.process_time()
    found = [run_point(spice, point, context, step, end, trtol) for point, step, end in zip(points, steps, ends)]
    spent = time.process_time() - begun
    return {"cpu_per_point": spent / len(points),
            "worst_delay": max(abs(run["delay"] - ref["delay"]) / ref["delay"] for run, ref in zip(found, reference)),
            "worst_slew": max(abs(run["slew"] - ref["slew"]) / ref["slew"] for run, ref in zip(found, reference))}


def usable(row, who):
    """The figures of one row as floats; a missing or garbled figure is a BenchError."""
    try:
        values = {field: float(row[field]) for field in FIELDS}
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


def refine(measure, ours, counts=CHARLIB_STEPS_PER_SLEW):
    """CharLib's rows, one a step of slew/count for each of `counts` in turn, up to the first whose
    worst delay and slew errors reach ours; `measure(count)` gives a row's figures."""
    ours = usable(ours, "ours")
    rows = []
    for count in counts:
        row = {"steps_per_slew": count, **usable(measure(count), f"CharLib at slew/{count}")}
        row["ratio"] = row["cpu_per_point"] / ours["cpu_per_point"]
        row["reaches"] = reaches((ours["worst_delay"], ours["worst_slew"]), (row["worst_delay"], row["worst_slew"]))
        rows.append(row)
        if row["reaches"]:
            break
    return rows


def judge(figures):
    """(ratio, reached, met) of one cell's figures: the CPU ratio at CharLib's last step, whether that
    step reaches our worst errors (else the ratio is only a lower bound), and whether the goal is met.
    A missing or garbled figure is a BenchError."""
    cell = figures.get("cell", "a cell")
    ours = usable(figures.get("ours", {}), f"{cell} ours")
    rows = figures.get("charlib")
    if not isinstance(rows, list) or not rows:
        raise BenchError(f"bench figures of {cell} have no CharLib row")
    ours_errors = (ours["worst_delay"], ours["worst_slew"])
    for row in rows:
        if row.get("steps_per_slew") not in CHARLIB_STEPS_PER_SLEW:
            raise BenchError(f"bench figures of {cell}: a CharLib row has no known step: {row}")
        usable(row, f"{cell} CharLib at slew/{row['steps_per_slew']}")
    reached = [reaches(ours_errors, (row["worst_delay"], row["worst_slew"])) for row in rows]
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
        ratio, reached, met = judge(figures)
        figures.update(ratio=ratio, reached=reached, met=met, goal=GOAL)
        results.append(figures)
        print(f"{cell} {figures['table']}, {figures['points']} points ({figures['grid'][0]} x {figures['grid'][1]}):")
        print("  policy              CPU s a point   over ours   worst delay   worst slew")
        rows = [("ours", figures["ours"], 1.0)]
        rows += [(f"CharLib slew/{row['steps_per_slew']}", row, row["ratio"]) for row in figures["charlib"]]
        for label, row, over in rows:
            delay = f"{100 * row['worst_delay']:.4f}%"
            print(f"  {label:<19} {row['cpu_per_point']:<15.4f} {over:<11.2f} {delay:<13} "
                  f"{100 * row['worst_slew']:.4f}%")
        print(f"  ngspice -b a point  {figures['fresh_cpu_per_point']:.4f} (our policy, a process each)")
        last = figures["charlib"][-1]["steps_per_slew"]
        if reached:
            print(f"  CharLib reaches our worst errors at slew/{last}: {ratio:.2f} times our CPU "
                  f"(goal {GOAL:g}): {'met' if met else 'missed'}")
        else:
            print(f"  CharLib does not reach our worst errors by slew/{last}: at least {ratio:.2f} times our CPU "
                  f"there (goal {GOAL:g}): not measured at an equal error")
    (BUILD / "bench.json").write_text(json.dumps(results, indent=1))
    return 0
