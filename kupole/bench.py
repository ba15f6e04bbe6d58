"""Table points per CPU second: the in-process sweep against one ngspice process per point."""

import json
import resource
import subprocess
import time

from kupole.char import arcs, decks
from kupole.char.decks import FEMTO, PICO
from kupole.char.points import COARSE_STEPS, arc_point
from kupole.kit import Kit
from kupole.spice import BUILD, NgSpice

GOAL = 3.0


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def fresh_deck(deck, point, result):
    """The same deck and the same two transients, for ngspice -b."""
    lines = deck.splitlines()
    lines = [f".param slew={point['slew']:.6g} cload={point['cload']:.6g}"
             if line.startswith(".param slew=") else line for line in lines]
    coarse = result["coarse_stop"] / COARSE_STEPS
    control = [".control",
               f"tran {coarse:.6g} {result['coarse_stop']:.6g} 0 {coarse:.6g}",
               "destroy all",
               f"tran {result['step']:.6g} {result['stop']:.6g} 0 {result['step']:.6g}",
               ".endc"]
    return "\n".join(lines[:-1] + control + [".end", ""])


def run_bench(cell):
    kit = Kit()
    function = kit.function(cell)
    header = kit.header(cell)
    table = arcs.tables(function)[0]
    slews, loads = kit.index(cell)
    points = [{"slew": slew * PICO, "cload": load * FEMTO} for slew in slews for load in loads]
    sweep = decks.arc_sweep(kit, cell, function, header, table, points)
    folder = BUILD / "bench"
    folder.mkdir(parents=True, exist_ok=True)
    spice = NgSpice(folder)
    spice.command(f"osdi {kit.osdi}")
    results = []
    begun = time.process_time()
    spice.circuit(sweep.deck.splitlines())
    for point in points:
        for name, value in point.items():
            spice.command(f"alterparam {name}={value!r}")
        spice.command("reset")
        results.append(arc_point(spice, point, {**sweep.context, "name": f"bench {point}: "}))
        spice.command("destroy all")
    inside = time.process_time() - begun

    (folder / ".spiceinit").write_text(f"osdi {kit.osdi}\n")
    outside = 0.0
    for number, (point, result) in enumerate(zip(points, results)):
        path = folder / f"point{number}.sp"
        path.write_text(fresh_deck(sweep.deck, point, result))
        before = children_cpu()
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        outside += children_cpu() - before
        if done.returncode != 0 or "error" in done.stderr.lower():
            raise RuntimeError(f"ngspice -b {path} failed: {done.stderr.strip()[-400:]}")
    ratio = outside / inside
    figures = {"cell": cell, "table": table.name, "points": len(points),
               "in_process_points_per_cpu_second": len(points) / inside,
               "fresh_process_points_per_cpu_second": len(points) / outside, "ratio": ratio,
               "goal": GOAL}
    (BUILD / "bench.json").write_text(json.dumps(figures, indent=1))
    print(f"{cell} {table.name}, {len(points)} points ({len(slews)} x {len(loads)}):")
    print(f"  in process:        {figures['in_process_points_per_cpu_second']:.2f} points per CPU second")
    print(f"  ngspice -b a point: {figures['fresh_process_points_per_cpu_second']:.2f} points per CPU second")
    print(f"  ratio {ratio:.2f} (goal {GOAL:g}): {'met' if ratio >= GOAL else 'missed'}")
    return 0
