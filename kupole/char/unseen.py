"""Unseen points: slews and loads strictly inside the grid cells of each cell's committed index, drawn
once with a fixed seed and committed in tests/cases/unseen.toml. No fit or refinement reads them."""

import itertools
import math

import numpy as np

from kupole.char.characterise import INDEX_FILE, read_index
from kupole.files import read_toml
from kupole.spice import ROOT, write_whole

UNSEEN_FILE = ROOT / "tests" / "cases" / "unseen.toml"
SEED = 20261220
PER_CELL = 9
# a point lies this share of its interval or more away from each grid line
MARGIN = 0.2
DIGITS = 4


class UnseenError(ValueError):
    pass


def _rounded(value):
    return float(f"{value:.{DIGITS}g}")


def _inside(axis, value):
    """The interval of `axis` that holds `value` at least MARGIN of its width from either end, or
    None."""
    for index, (low, high) in enumerate(zip(axis, axis[1:])):
        share = (value - low) / (high - low)
        if MARGIN <= share <= 1 - MARGIN:
            return index
    return None


def draw(index, seed=SEED, per_cell=PER_CELL):
    """{cell: [(slew ps, load fF)]}: per cell the last slew interval, the last load interval, their
    corner and the first load interval, then grid cells drawn at random, each point at random within the
    middle of its grid cell."""
    if per_cell < 4:
        raise UnseenError(f"{per_cell} points a cell cannot cover both last intervals, their corner and the "
                          "first load interval")
    generator = np.random.default_rng(seed)
    found = {}
    for cell in sorted(index):
        slews, loads = index[cell]
        last_slew, last_load = len(slews) - 2, len(loads) - 2
        cells = [(last_slew, int(generator.integers(0, last_load))) if last_load else (last_slew, 0),
                 (int(generator.integers(0, last_slew)) if last_slew else 0, last_load),
                 (last_slew, last_load),
                 (int(generator.integers(0, last_slew + 1)), 0)]
        while len(cells) < per_cell:
            cells.append((int(generator.integers(0, last_slew + 1)), int(generator.integers(0, last_load + 1))))
        points = []
        for i, j in cells:
            u, v = generator.uniform(MARGIN + 0.05, 1 - MARGIN - 0.05, 2)
            slew = _rounded(slews[i] + u * (slews[i + 1] - slews[i]))
            load = _rounded(loads[j] + v * (loads[j + 1] - loads[j]))
            if (_inside(slews, slew), _inside(loads, load)) != (i, j):
                raise UnseenError(f"{cell}: the point at {slew} ps and {load} fF left its grid cell when rounded")
            points.append((slew, load))
        found[cell] = points
    return found


def write(points, path=UNSEEN_FILE, seed=SEED):
    lines = [f"# written by kupole unseen from {INDEX_FILE.relative_to(ROOT)} (kupole/char/unseen.py); "
             "regenerate, do not edit",
             "# slews in ps and loads in fF strictly inside the grid cells of each cell's index; no fit or "
             "refinement reads them", "", f"seed = {seed}", ""]
    for cell, found in points.items():
        lines.append(f"[{cell}]")
        lines.append("points = [" + ", ".join(f"[{slew:g}, {load:g}]" for slew, load in found) + "]")
        lines.append("")
    write_whole(path, "\n".join(lines))
    return path


def read(path=UNSEEN_FILE, index=None, cells=None):
    """{cell: [(slew ps, load fF)]} of `cells` (every cell of the file if None). The whole file must be
    what kupole unseen draws from the committed index with SEED: at least PER_CELL points a cell, each
    strictly inside a grid cell, some in the last interval of each axis and in the first load interval, and
    each as drawn."""
    index = read_index() if index is None else index
    data = read_toml(path, UnseenError, f"missing {path}: make unseen draws the points")
    seed = data.get("seed")
    if not isinstance(seed, int) or isinstance(seed, bool):
        raise UnseenError(f"{path}: no whole-number seed")
    if seed != SEED:
        raise UnseenError(f"{path}: seed {seed} is not the project's seed {SEED}; make unseen draws the points again")
    entries = {name: entry for name, entry in data.items() if name != "seed"}
    found = {cell: _points(path, cell, entry, index) for cell, entry in entries.items()}
    _compare(path, found, draw(index, SEED))
    for cell in cells or []:
        if cell not in found:
            raise UnseenError(f"{path}: no [{cell}]; make unseen draws the points")
    return found if cells is None else {cell: found[cell] for cell in cells}


def _points(path, cell, entry, index):
    if cell not in index:
        raise UnseenError(f"{path}: [{cell}] has no index in {INDEX_FILE.name}")
    if not isinstance(entry, dict) or set(entry) != {"points"} or not isinstance(entry["points"], list):
        raise UnseenError(f"{path}: [{cell}] must hold points and nothing else")
    slews, loads = index[cell]
    points = []
    for point in entry["points"]:
        if (not isinstance(point, list) or len(point) != 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool)
                           and math.isfinite(value) for value in point)):
            raise UnseenError(f"{path}: [{cell}] point {point!r} is not a slew and a load")
        slew, load = map(float, point)
        where = (_inside(slews, slew), _inside(loads, load))
        if None in where:
            raise UnseenError(f"{path}: [{cell}] point at {slew:g} ps and {load:g} fF is not within the "
                              "middle of a grid cell of the index; make unseen draws the points again")
        points.append((slew, load, where))
    if len(points) < PER_CELL:
        raise UnseenError(f"{path}: [{cell}] holds {len(points)} points, fewer than {PER_CELL}")
    if not any(i == len(slews) - 2 for _, _, (i, _) in points):
        raise UnseenError(f"{path}: [{cell}] has no point in the last slew interval")
    if not any(j == len(loads) - 2 for _, _, (_, j) in points):
        raise UnseenError(f"{path}: [{cell}] has no point in the last load interval")
    if not any(j == 0 for _, _, (_, j) in points):
        raise UnseenError(f"{path}: [{cell}] has no point in the first load interval")
    return [(slew, load) for slew, load, _ in points]


def _compare(path, found, drawn):
    """Fails at the first cell and point of the file that differs from the draw, as written."""
    source = f"the draw of seed {SEED} from {INDEX_FILE.name}"
    for cell in sorted(set(found) | set(drawn)):
        if cell not in found:
            raise UnseenError(f"{path}: no [{cell}], which {source} holds; make unseen draws the points again")
        for number, (point, drawn_point) in enumerate(itertools.zip_longest(found[cell], drawn[cell]), 1):
            if point != drawn_point:
                raise UnseenError(f"{path}: [{cell}] point {number} is {_shown(point)} where {source} has "
                                  f"{_shown(drawn_point)}; make unseen draws the points again")


def _shown(point):
    return "none" if point is None else f"{point[0]:g} ps and {point[1]:g} fF"
