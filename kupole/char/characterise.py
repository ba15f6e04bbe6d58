"""Characterisation of a cell: table sweeps, the slowest side state, grid refinement."""

from dataclasses import dataclass, field

import numpy as np

from kupole.char import arcs, decks, drive, driver, forced
from kupole.char.decks import FEMTO, PICO
from kupole.files import read_toml
from kupole.kit import Kit, KitError
from kupole.spice import ROOT, write_whole

INDEX_FILE = ROOT / "tests" / "cases" / "index.toml"
AXIS_LIMIT = 13
REFINE_SHARE = 0.025
REFINE_FLOOR = 1e-12
# (least, greatest, unit) of an index axis; a unit slip lands outside
AXIS_RANGES = {"slew_ps": (1, 2000, "ps"), "load_ff": (0.01, 10000, "fF")}
QUANTITIES = ("delay", "transition")
# the step of the reference run that the step policy is measured against, as a share of its own
REFERENCE_STEP = 0.25


class CharacterisationError(RuntimeError):
    pass


def bilinear(slews, loads, values, slew, load):
    """OpenSTA's table lookup: bilinear in the enclosing grid cell, linear beyond an edge."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(slews), len(loads)):
        raise ValueError(f"table of shape {values.shape} for a {len(slews)} x {len(loads)} index")
    i = _interval(slews, slew)
    j = _interval(loads, load)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def enclosing(slews, loads, values, slew, load):
    """The values at the four corners of the grid cell that bilinear() interpolates in."""
    values = np.asarray(values, dtype=float)
    i = _interval(slews, slew)
    j = _interval(loads, load)
    return values[i:i + 2, j:j + 2]


def _interval(axis, value):
    if len(axis) < 2 or any(b <= a for a, b in zip(axis, axis[1:])):
        raise ValueError(f"index {list(axis)} is not increasing with two points or more")
    return int(min(max(np.searchsorted(axis, value, side="right") - 1, 0), len(axis) - 2))


def bound(measured, share=REFINE_SHARE, floor=REFINE_FLOOR):
    return max(share * abs(measured), floor)


def within(measured, interpolated):
    return abs(interpolated - measured) <= bound(measured)


def centre(a, b):
    return float(f"{(a + b) / 2:.4g}")


def grid_centres(slews, loads):
    """The centre of every grid cell of an index, slews outer."""
    return [(centre(slews[i], slews[i + 1]), centre(loads[j], loads[j + 1]))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)]


def slowest_run(measured, group, edge, number):
    """The run that a timing group holds at a point: that of its side state with the slowest delay."""
    members = group.tables(edge)
    delays = [measured[table][number]["delay"] for table in members]
    return measured[members[arcs.slowest(delays)]][number]


@dataclass
class GroupTables:
    group: arcs.Group
    delay: dict = field(default_factory=dict)
    transition: dict = field(default_factory=dict)
    energy: dict = field(default_factory=dict)
    side: dict = field(default_factory=dict)
    waveform: dict = field(default_factory=dict)
    holding: dict = field(default_factory=dict)
    driver: dict = field(default_factory=dict)


@dataclass
class CellModel:
    cell: str
    function: object
    header: object
    area: float
    slews: list
    loads: list
    groups: list
    leakage: list
    capacitance: dict
    misses: list = field(default_factory=list)


def arc_sweeps(pool, kit, cell, function, header, tables, points, step_scale=1.0):
    """(one arc sweep per table, the number of coarse transients run at the tables' corners)."""
    corners = decks.corner_points(points)
    runs = pool.run([decks.arc_sweep(kit, cell, function, header, table, corners) for table in tables])
    sweeps = [decks.arc_sweep(kit, cell, function, header, table, points, decks.corners(corners, results),
                              step_scale)
              for table, results in zip(tables, runs)]
    return sweeps, sum(result["runs"] for results in runs for result in results)


class Characteriser:
    """Measures a cell's tables; counts the transients it runs and the table points they serve."""

    def __init__(self, pool, kit):
        self.pool = pool
        self.kit = kit
        self.transients = 0
        self.points = 0
        self.forced = 0

    def initial_index(self, cell, nets=()):
        """The kit's index of the cell with its load axis reaching 0.36 fF and the nets it drives."""
        slews, loads = self.kit.index(cell)
        return slews, drive.reach(loads, nets)

    def measure(self, cell, points, step_scale=1.0):
        """Results of every table of the cell at each (slew ps, load fF) point, and leakage. Each
        point's result also holds its table's holding resistance, measured once a table."""
        function = self.kit.function(cell)
        header = self.kit.header(cell)
        tables = arcs.tables(function)
        si_points = [{"slew": slew * PICO, "cload": load * FEMTO} for slew, load in points]
        sweeps, coarse = arc_sweeps(self.pool, self.kit, cell, function, header, tables, si_points, step_scale)
        sweeps.append(decks.holding_sweep(self.kit, cell, function, header, tables))
        sweeps.append(decks.leakage_sweep(self.kit, cell, function, header))
        *runs, holding, leakage = self.pool.run(sweeps)
        self.transients += coarse + sum(result["runs"] for table in runs for result in table)
        self.points += len(tables) * len(points)
        measured = {table: [{**result, "holding_resistance": held["resistance"]} for result in results]
                    for table, results, held in zip(tables, runs, holding)}
        leakage = [(state, value["power"]) for state, value in zip(decks.input_states(function), leakage)]
        return function, header, measured, leakage

    def step_errors(self, cell, slews, loads):
        """{table: (worst delay, worst slew)} of the step policy against a run at a quarter of its step,
        each the largest relative error over the table's points. These runs are not counted."""
        points = [(slew, load) for slew in slews for load in loads]
        counted = (self.transients, self.points)
        _, _, measured, _ = self.measure(cell, points)
        _, _, finer, _ = self.measure(cell, points, REFERENCE_STEP)
        self.transients, self.points = counted
        found = {}
        for table, results in measured.items():
            found[table] = tuple(max(abs(result[key] - reference[key]) / abs(reference[key])
                                     for result, reference in zip(results, finer[table]))
                                 for key in ("delay", "transition"))
        return found

    def model(self, cell, slews, loads):
        points = [(slew, load) for slew in slews for load in loads]
        function, header, measured, leakage = self.measure(cell, points)
        shape = (len(slews), len(loads))
        power = {_state(state): value for state, value in leakage}
        vdd = header.vdd
        groups = []
        for group in arcs.groups(function):
            tables = GroupTables(group)
            for edge in ("rise", "fall"):
                members = group.tables(edge)
                delay = np.array([[r["delay"] for r in measured[table]] for table in members])
                worst = np.array([arcs.slowest(list(column)) for column in delay.T])
                tables.delay[edge] = _chosen(measured, members, worst, "delay", shape)
                tables.transition[edge] = _largest(measured, members, "transition", shape)
                tables.side[edge] = worst.reshape(shape)
                tables.waveform[edge] = np.array([measured[members[k]][n]["crossings"]
                                                  for n, k in enumerate(worst)]).reshape(*shape, -1)
                tables.holding[edge] = _chosen(measured, members, worst, "holding_resistance", shape)
                energy = []
                for n, k in enumerate(worst):
                    table = members[k]
                    result = measured[table][n]
                    energy.append(internal_energy(result, table, power, vdd, points[n][1] * FEMTO))
                tables.energy[edge] = np.array(energy).reshape(shape)
            groups.append(tables)
        capacitance = pin_capacitance(function, measured, vdd)
        return CellModel(cell, function, header, self.kit.area(cell), list(slews), list(loads),
                         groups, leakage, capacitance)

    def drivers(self, model, slews=None):
        """Each timing group's driver model at each output edge, in `model.groups[n].driver`: the forced
        sweep of the side state that the group's tables hold at the most points, at the index slews or at
        `slews` (ps), and C_o fitted on the capacitive-load runs at each of them."""
        header, function = model.header, model.function
        slews = list(model.slews if slews is None else slews)
        levels = forced.level_grid(header.vdd)
        thresholds = header.fractions()
        states = list(decks.input_states(function))
        leakage = self.pool.run([decks.leakage_sweep(self.kit, model.cell, function, header)])[0]
        outputs = {_state(state): result["output"] for state, result in zip(states, leakage)}
        jobs = []
        for tables in model.groups:
            for edge in ("rise", "fall"):
                table = tables.group.tables(edge)[driver.chosen_side(tables.side[edge])]
                before = {**dict(table.side), table.pin: table.input_edge != "rise"}
                jobs.append((tables, edge, table, forced.driver_sweep(
                    self.kit, model.cell, function, header, table, outputs[_state(before)],
                    [slew * PICO for slew in slews], levels)))
        results = self.pool.run([job[-1] for job in jobs])
        self.forced += sum(result["runs"] for runs in results for result in runs)
        # the capacitive-load runs of the same side state: the table's own at index slews, new ones at others
        probe = CentreProbe(self, model.cell, [(slew, load) for slew in slews for load in model.loads])
        loads = [load * FEMTO for load in model.loads]
        for (tables, edge, table, _), runs in zip(jobs, results):
            crossings = [[probe.of(table, slew, load)["crossings"] for load in model.loads] for slew in slews]
            tables.driver[edge] = driver.assemble(
                runs, [slew * PICO for slew in slews], levels, crossings, loads,
                table.input_edge == "rise", edge == "rise", thresholds, header.vdd, decks.ECSM_FRACTIONS)
        return model

    def centre_misses(self, cell, slews, loads, model):
        """Grid cells whose centre misses the refinement bound, one entry a table and quantity."""
        centres = grid_centres(slews, loads)
        probe = CentreProbe(self, cell, centres)
        misses = []
        for number, tables in enumerate(model.groups):
            label = f"{tables.group.pin} {tables.group.sense}"
            for edge in ("rise", "fall"):
                for quantity in QUANTITIES:
                    grid = getattr(tables, quantity)[edge]
                    for (slew, load) in centres:
                        measured = probe.value(tables.group, edge, quantity, slew, load)
                        estimate = bilinear(slews, loads, grid, slew, load)
                        if not within(measured, estimate):
                            misses.append((label, edge, quantity, slew, load, measured, estimate,
                                           number))
        return misses

    def refine(self, cell, limit=AXIS_LIMIT, nets=()):
        """Insert slew or load points until every grid cell's centre is within 2.5% or 1 ps."""
        slews, loads = self.initial_index(cell, nets)
        while True:
            model = self.model(cell, slews, loads)
            misses = self.centre_misses(cell, slews, loads, model)
            if not misses:
                return slews, loads, []
            inserted = self.insert(cell, slews, loads, model, misses, limit)
            if not inserted:
                return slews, loads, misses
            slews, loads = inserted

    def insert(self, cell, slews, loads, model, misses, limit):
        """The index with a midpoint added for each missing grid cell, in the axis whose edge
        midpoint misses more."""
        worst = {}
        for _, edge, quantity, slew, load, _, _, number in misses:
            i = _interval(slews, slew)
            j = _interval(loads, load)
            worst.setdefault((i, j), []).append((number, edge, quantity))
        probes = []
        for i, j in worst:
            probes.append((centre(slews[i], slews[i + 1]), loads[j]))
            probes.append((slews[i], centre(loads[j], loads[j + 1])))
        probe = CentreProbe(self, cell, probes)
        new_slews, new_loads = set(), set()
        for (i, j), items in sorted(worst.items()):
            slew_error = load_error = 0.0
            for number, edge, quantity in items:
                tables = model.groups[number]
                grid = getattr(tables, quantity)[edge]
                s_mid = centre(slews[i], slews[i + 1])
                l_mid = centre(loads[j], loads[j + 1])
                along_slew = probe.value(tables.group, edge, quantity, s_mid, loads[j])
                along_load = probe.value(tables.group, edge, quantity, slews[i], l_mid)
                slew_error = max(slew_error, _relative(along_slew, (grid[i, j] + grid[i + 1, j]) / 2))
                load_error = max(load_error, _relative(along_load, (grid[i, j] + grid[i, j + 1]) / 2))
            if slew_error >= load_error:
                new_slews.add(centre(slews[i], slews[i + 1]))
            else:
                new_loads.add(centre(loads[j], loads[j + 1]))
        room_slews = limit - len(slews)
        room_loads = limit - len(loads)
        if room_slews <= 0 and new_slews and room_loads > 0:
            new_loads |= {centre(loads[j], loads[j + 1]) for (_, j) in worst}
            new_slews = set()
        if room_loads <= 0 and new_loads and room_slews > 0:
            new_slews |= {centre(slews[i], slews[i + 1]) for (i, _) in worst}
            new_loads = set()
        new_slews = sorted(new_slews)[:max(room_slews, 0)]
        new_loads = sorted(new_loads)[:max(room_loads, 0)]
        if not new_slews and not new_loads:
            return None
        return sorted({*slews, *new_slews}), sorted({*loads, *new_loads})


def _chosen(measured, members, worst, name, shape):
    """Each point's value from the side state chosen there."""
    return np.array([measured[members[k]][n][name] for n, k in enumerate(worst)]).reshape(shape)


def _largest(measured, members, name, shape):
    """Each point's largest value over the side states."""
    return np.array([max(measured[table][n][name] for table in members)
                     for n in range(len(measured[members[0]]))]).reshape(shape)


def _state(values):
    return tuple(sorted(values.items()))


def _relative(measured, estimate):
    return abs(measured - estimate) / bound(measured)


class CentreProbe:
    """Measured values at off-grid points, as the tables hold them: the delay of the side state slowest
    at that point, and the largest transition of the side states."""

    def __init__(self, characteriser, cell, points):
        self.points = list(dict.fromkeys(points))
        _, _, self.measured, _ = characteriser.measure(cell, self.points)

    def value(self, group, edge, quantity, slew, load):
        n = self.points.index((slew, load))
        if quantity == "transition":
            return max(self.measured[table][n]["transition"] for table in group.tables(edge))
        return slowest_run(self.measured, group, edge, n)[quantity]

    def of(self, table, slew, load):
        """The run of one table's side state at the point."""
        return self.measured[table][self.points.index((slew, load))]


def internal_energy(result, table, power, vdd, cload):
    """Supply energy less each state's leakage and, on a rising output, the load's C V^2."""
    before = dict(table.side)
    after = dict(table.side)
    rising_in = table.input_edge == "rise"
    before[table.pin] = not rising_in
    after[table.pin] = rising_in
    split = result["input_time"]
    energy = (result["supply_energy"] - power[_state(before)] * split
              - power[_state(after)] * (result["stop"] - split))
    if table.output_edge == "rise":
        energy -= cload * vdd * vdd
    return energy


def pin_capacitance(function, measured, vdd):
    """Charge over swing of each input, the median over the table points of its own arcs."""
    found = {}
    for pin in function.inputs:
        found[pin] = {}
        for edge in ("rise", "fall"):
            charges = [result["charge"] for table, results in measured.items()
                       if table.pin == pin and table.input_edge == edge for result in results]
            if not charges:
                raise CharacterisationError(f"{pin} has no {edge} arc to measure its capacitance")
            found[pin][edge] = float(np.median(charges)) / vdd
    return found


def read_index(path=INDEX_FILE):
    """{cell: (slews in ps, loads in fF)} of at least one cell of the kit's netlists; every entry is
    checked, asked for or not."""
    data = read_toml(path, CharacterisationError, f"missing {path}: run make library to refine the index")
    if not data:
        raise CharacterisationError(f"{path} holds no cell")
    kit = Kit()
    found = {}
    for cell, entry in data.items():
        if not isinstance(entry, dict):
            raise CharacterisationError(f"{path}: {cell} is not a table")
        try:
            kit.ports(cell)
        except KitError as error:
            raise CharacterisationError(f"{path}: {error}") from error
        unknown = set(entry) - {"slew_ps", "load_ff", "driver_slew_ps"}
        if unknown:
            raise CharacterisationError(f"{path}: [{cell}] has the unknown key {sorted(unknown)[0]}")
        found[cell] = tuple(_axis(entry.get(key), f"{path}: [{cell}] {key}", key)
                            for key in ("slew_ps", "load_ff"))
        if "driver_slew_ps" in entry:
            _axis(entry["driver_slew_ps"], f"{path}: [{cell}] driver_slew_ps", "slew_ps")
    return found


def read_driver_slews(path=INDEX_FILE):
    """{cell: the slew axis (ps) of its driver models} of the cells whose entry holds one; the index
    slews serve the others."""
    read_index(path)
    data = read_toml(path, CharacterisationError, f"missing {path}")
    return {cell: entry["driver_slew_ps"] for cell, entry in data.items() if "driver_slew_ps" in entry}


def _axis(values, where, key):
    """An index axis: two to AXIS_LIMIT numbers within the key's range, strictly increasing."""
    if values is None:
        raise CharacterisationError(f"{where} is missing")
    if not isinstance(values, list) or not 2 <= len(values) <= AXIS_LIMIT:
        raise CharacterisationError(f"{where} must list at least two values and at most {AXIS_LIMIT}, "
                                    f"not {values!r}")
    least, greatest, unit = AXIS_RANGES[key]
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CharacterisationError(f"{where} holds {value!r}, which is not a number")
        if not least <= value <= greatest:
            raise CharacterisationError(f"{where} holds {value!r}, not a value from {least:g} to "
                                        f"{greatest:g} {unit}")
    for low, high in zip(values, values[1:]):
        if not high > low:
            raise CharacterisationError(f"{where} does not increase from {low:g} to {high:g}")
    return values


def write_index(index, path=INDEX_FILE, driver_slews=None):
    lines = ["# written by kupole char --refine (make library); CI measures this index as it is", ""]
    for cell in sorted(index):
        slews, loads = index[cell]
        lines += [f"[{cell}]",
                  "slew_ps = [" + ", ".join(f"{value:g}" for value in slews) + "]",
                  "load_ff = [" + ", ".join(f"{value:g}" for value in loads) + "]"]
        if cell in (driver_slews or {}):
            lines.append("driver_slew_ps = [" + ", ".join(f"{value:g}" for value in driver_slews[cell]) + "]")
        lines.append("")
    write_whole(path, "\n".join(lines))
