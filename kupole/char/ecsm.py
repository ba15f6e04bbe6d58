"""ECSM output waveforms in Liberty syntax beside the NLDM tables: the writer, the reader and the
interpolation between table points.

The waveform groups are Liberty user groups declared with define_group and define, as the ECSM
timing extensions declare theirs, so that any Liberty reader parses the file.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path
from types import SimpleNamespace

import numpy as np
from liberty.parser import parse_liberty

from kupole.char import liberty
from kupole.char.characterise import bilinear
from kupole.char.decks import ECSM_FRACTIONS
from kupole.char.driver import Driver, DriverError, SlewTable
from kupole.measure import MeasureError
from kupole.spice import BUILD, write_whole

SET = "ecsm_waveform_set"
DRIVER = "kupole_driver"
DRIVER_ATTRIBUTES = ("input_edge", "output_edge", "supply_voltage", "ramp_share", "input_slew", "input_ramp",
                     "output_levels", "sample_times", "output_current", "output_capacitance")
# significant digits of a driver's numbers: a model read back lies within 1e-6 of the one written
DRIVER_DIGITS = 8
TEMPLATE = f"ecsm_template_{len(ECSM_FRACTIONS)}"
HOLDING = "kupole_holding_resistance"
EDGES = ("rise", "fall")
NLDM = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
COMMENT = """\
  /* ecsm_waveform_set, in each rise_transition and fall_transition: index_1 holds the fractions of
     the swing that the output has travelled, fraction f at f VDD on a rise and (1 - f) VDD on a fall;
     values holds, for each point of the transition table (slews outer, loads
     inner), the time in the time unit from the input's delay threshold to the output's crossing of
     each fraction. kupole_holding_resistance holds, for each point, the resistance in the pulling
     resistance unit that holds the output to its rail beyond the last fraction: the output's
     small-signal resistance at that rail, by ngspice's tf at the operating point of the inputs after
     the edge with the output free, of the side state whose run the point holds.
     kupole_driver, beside the set of a timing group that has a driver model, one group a slew of that
     model: the current that the cell delivers into its output held at a level during the input edge,
     less an output capacitance C_o(v) times dv/dt. input_edge and output_edge name the edges of the
     arc; supply_voltage is VDD in the voltage unit; input_slew and input_ramp are in the time unit, and
     ramp_share is the slew's share of the ramp; output_levels holds the held levels in the voltage unit
     and sample_times the times in the time unit from the start of the input's ramp; output_current holds
     a row a level of the current into the output in the current unit, one value a time;
     output_capacitance holds the coefficients of C_o in the capacitance unit, a polynomial in
     v / supply_voltage, lowest power first, held at its values at 0 and VDD beyond them. */"""


class EcsmError(ValueError):
    pass


def path_of(corner, flavour, folder=None):
    return Path(folder or BUILD / "lib" / corner) / f"kupole_{flavour}_{corner}.ecsm.lib"


def declarations():
    lines = COMMENT.splitlines()
    for edge in EDGES:
        lines.append(f"  define_group ({SET}, {edge}_transition);")
    for attribute in ("index_1", "values", HOLDING):
        lines.append(f"  define ({attribute}, {SET}, string);")
    for edge in EDGES:
        lines.append(f"  define_group ({DRIVER}, {edge}_transition);")
    for attribute in DRIVER_ATTRIBUTES:
        lines.append(f"  define ({attribute}, {DRIVER}, string);")
    lines += [f"  lu_table_template ({TEMPLATE}) {{", "    variable_1 : normalized_voltage;",
              f'    index_1 ("{_numbers(ECSM_FRACTIONS)}");', "  }"]
    return lines


def _numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def _precise(values):
    return ", ".join(f"{value:.{DRIVER_DIGITS}g}" for value in values)


def _string(name, rows, pad):
    """A string attribute of many numbers, a row to a line."""
    if len(rows) == 1:
        return [f'{pad}{name} : "{rows[0]}";']
    lines = [f"{pad}{name} : \\", f'{pad}  "{rows[0]}, \\']
    lines += [f"{pad}  {row}, \\" for row in rows[1:-1]]
    lines.append(f'{pad}  {rows[-1]}";')
    return lines


def set_lines(tables, edge, units, indent=10):
    """The waveform set of one timing group and output edge, in the library's units."""
    pad = " " * indent
    waveform = np.asarray(tables.waveform[edge])
    holding = np.asarray(tables.holding[edge])
    rows = [_numbers(waveform[i, j] / units.time) for i in range(waveform.shape[0])
            for j in range(waveform.shape[1])]
    resistances = [_numbers(row / units.resistance) for row in holding]
    lines = ([f"{pad}{SET} ({TEMPLATE}) {{", f'{pad}  index_1 : "{_numbers(ECSM_FRACTIONS)}";']
             + _string("values", rows, pad + "  ") + _string(HOLDING, resistances, pad + "  ")
             + [f"{pad}}}"])
    if tables.driver.get(edge) is not None:
        lines += driver_lines(tables.driver[edge], tables.group, edge, units, pad)
    return lines


def input_edge(sense, edge):
    """The input edge of a unate timing group's output edge; None for any other sense."""
    if sense == "positive_unate":
        return edge
    if sense == "negative_unate":
        return "fall" if edge == "rise" else "rise"
    return None


def driver_lines(driver, group, edge, units, pad):
    """The driver model of one timing group and output edge, a group a slew, in the library's units."""
    entering = "rise" if driver.input_rising else "fall"
    if driver.rising != (edge == "rise") or entering != input_edge(group.sense, edge):
        raise EcsmError(f"{group.pin} {group.sense} {edge}_transition: a driver model of a {entering} input and "
                        f"a {'rise' if driver.rising else 'fall'} output")
    inner = pad + "  "
    lines = []
    for number, table in enumerate(driver.tables, 1):
        lines += [f"{pad}{DRIVER} (slew_{number}) {{", f'{inner}input_edge : "{entering}";',
                  f'{inner}output_edge : "{edge}";',
                  f'{inner}supply_voltage : "{_precise([driver.vdd / units.voltage])}";',
                  f'{inner}ramp_share : "{_precise([driver.ramp_share])}";',
                  f'{inner}input_slew : "{_precise([table.slew / units.time])}";',
                  f'{inner}input_ramp : "{_precise([table.ramp / units.time])}";',
                  f'{inner}output_levels : "{_precise(table.levels / units.voltage)}";',
                  f'{inner}sample_times : "{_precise(table.times / units.time)}";']
        lines += _string("output_current", [_precise(row / units.current) for row in table.current], inner)
        lines += [f'{inner}output_capacitance : "{_precise(table.capacitance / units.capacitance)}";',
                  f"{pad}}}"]
    return lines


def write(path, name, models, generator):
    units = liberty.Units(models[0].header) if models else None
    return liberty.write(path, name, models, generator, declarations(),
                         lambda tables, edge: set_lines(tables, edge, units))


@dataclass
class WaveformSet:
    """One timing group's waveforms of one output edge, in SI units."""

    slews: np.ndarray
    loads: np.ndarray
    fractions: np.ndarray
    times: np.ndarray
    holding: np.ndarray

    def at(self, slew, load):
        """(crossing times, holding resistance) at a point within the grid, bilinear in slew and
        load at each fraction, as OpenSTA interpolates a table."""
        for name, axis, value in (("slew", self.slews, slew), ("load", self.loads, load)):
            if not axis[0] <= value <= axis[-1]:
                raise EcsmError(f"the {name} {value:.6g} lies outside the grid, {axis[0]:.6g} to {axis[-1]:.6g}")
        times = np.array([bilinear(self.slews, self.loads, self.times[:, :, k], slew, load)
                          for k in range(self.times.shape[2])])
        return times, bilinear(self.slews, self.loads, self.holding, slew, load)


@dataclass
class Arc:
    """One timing group of the ECSM file: its pin, sense and `when`, a set for each edge, and a driver model
    for each edge, None where the file holds none."""

    pin: str
    sense: str
    when: str
    sets: dict
    drivers: dict = field(default_factory=dict)


def _text(value):
    text = str(value).strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        text = text[1:-1]
    return re.sub(r"\\\s*\n", " ", text)


def _list(value, where):
    """The numbers of a string attribute, or of a complex attribute's strings."""
    parts = value if isinstance(value, list) else [value]
    text = re.sub(r'["\\]', " ", ", ".join(str(part) for part in parts))
    try:
        numbers = np.array([float(item) for item in text.split(",")])
    except ValueError as error:
        raise EcsmError(f"{where}: {error}") from error
    if not np.all(np.isfinite(numbers)):
        raise EcsmError(f"{where}: a value is not finite")
    return numbers


def _number(value, where):
    numbers = _list(value, where)
    if numbers.size != 1:
        raise EcsmError(f"{where}: {numbers.size} values, where one is needed")
    return float(numbers[0])


def _one(group, name, where):
    found = group.get_groups(name)
    if len(found) != 1:
        raise EcsmError(f"{where}: {len(found)} {name} groups, where one is needed")
    return found[0]


def _attribute(group, name, where, needed=True):
    """The one value of attribute `name`; None where it is absent and not needed."""
    found = group.get_attributes(name)
    if len(found) > 1:
        raise EcsmError(f"{where}: {name} is given {len(found)} times")
    if not found and needed:
        raise EcsmError(f"{where}: no {name}")
    return found[0] if found else None


def _axis(group, name, where):
    axis = _list(_attribute(group, name, where), f"{where} {name}")
    if len(axis) < 2 or np.any(np.diff(axis) <= 0):
        raise EcsmError(f'{where}: {name} "{_numbers(axis)}" is not increasing with two points or more')
    return axis


def read_table(table, where):
    """The values of an NLDM table beside the waveform sets: finite, one for each point of its index."""
    slews = _axis(table, "index_1", where)
    loads = _axis(table, "index_2", where)
    values = _list(_attribute(table, "values", where), f"{where} values")
    if values.size != len(slews) * len(loads):
        raise EcsmError(f"{where}: {values.size} values for {len(slews)} x {len(loads)} points")
    return values.reshape(len(slews), len(loads))


def read_set(transition, units, where, templates):
    slews = _axis(transition, "index_1", where) * units.time
    loads = _axis(transition, "index_2", where) * units.capacitance
    waveforms = _one(transition, SET, where)
    inner = f"{where} {SET}"
    fractions = _list(_attribute(waveforms, "index_1", inner), f"{inner} index_1")
    if np.any(np.diff(fractions) <= 0) or not (0 < fractions[0] and fractions[-1] < 1):
        raise EcsmError(f'{inner}: index_1 "{_numbers(fractions)}" is not increasing within 0 and 1')
    # a declared template holding the same fractions
    name = _text(waveforms.args[0]) if waveforms.args else ""
    if name not in templates:
        raise EcsmError(f"{inner}: names template {name}, which the library does not declare" if name
                        else f"{inner}: names no template")
    declared = _list(_attribute(templates[name], "index_1", f"{where} {name}"), f"{where} {name} index_1")
    if declared.shape != fractions.shape or np.any(declared != fractions):
        raise EcsmError(f'{inner}: index_1 differs from its template {name}, "{_numbers(declared)}"')
    values = _list(_attribute(waveforms, "values", inner), f"{inner} values")
    holding = _list(_attribute(waveforms, HOLDING, inner), f"{inner} {HOLDING}")
    shape = (len(slews), len(loads))
    if values.size != shape[0] * shape[1] * len(fractions):
        raise EcsmError(f"{inner}: {values.size} values for {shape[0]} x {shape[1]} points of "
                        f"{len(fractions)} fractions")
    if holding.size != shape[0] * shape[1]:
        raise EcsmError(f"{inner}: {holding.size} holding resistances for {shape[0]} x {shape[1]} points")
    times = values.reshape(*shape, len(fractions)) * units.time
    if np.any(np.diff(times, axis=2) <= 0):
        raise EcsmError(f"{inner}: a waveform's times do not increase along its fractions")
    if np.any(holding <= 0):
        raise EcsmError(f"{inner}: a holding resistance is not above zero")
    return WaveformSet(slews, loads, fractions, times, holding.reshape(shape) * units.resistance)


def _positive(group, name, where):
    value = _number(_attribute(group, name, where), f"{where} {name}")
    if value <= 0:
        raise EcsmError(f"{where}: {name} {_numbers([value])} is not above zero")
    return value


def _edge(group, name, where):
    value = _text(_attribute(group, name, where))
    if value not in EDGES:
        raise EcsmError(f"{where}: {name} {value!r} is neither rise nor fall")
    return value


def read_driver(transition, units, where, sense, edge):
    """The driver model of one timing group and output edge from its groups, one a slew, in SI units; None
    where the transition holds no such group."""
    groups = transition.get_groups(DRIVER)
    if not groups:
        return None
    tables, names, slews, shared = [], set(), {}, {}
    for group in groups:
        name = _text(group.args[0]) if group.args else ""
        if not name:
            raise EcsmError(f"{where}: a {DRIVER} group has no name")
        if name in names:
            raise EcsmError(f"{where}: {DRIVER} {name} is named more than once")
        names.add(name)
        inner = f"{where} {DRIVER} {name}"
        # edges against the timing group
        entering = _edge(group, "input_edge", inner)
        leaving = _edge(group, "output_edge", inner)
        if leaving != edge:
            raise EcsmError(f"{inner}: output_edge {leaving} in a {edge}_transition group")
        expected = input_edge(sense, edge)
        if expected is None:
            raise EcsmError(f"{inner}: a driver model in a {sense} timing group, which is not unate")
        if entering != expected:
            raise EcsmError(f"{inner}: input_edge {entering} where a {sense} timing group has a {expected} "
                            f"input for a {edge} output")
        # one voltage and ramp share for every slew
        for attribute in ("supply_voltage", "ramp_share"):
            value = _positive(group, attribute, inner)
            first = shared.setdefault(attribute, (value, name))
            if first[0] != value:
                raise EcsmError(f"{inner}: {attribute} {_numbers([value])} differs from {first[1]}'s, "
                                f"{_numbers([first[0]])}")
        slew = _positive(group, "input_slew", inner)
        if slew in slews:
            raise EcsmError(f"{inner}: input_slew {_numbers([slew])} is given twice, also in {slews[slew]}")
        slews[slew] = name
        ramp = _positive(group, "input_ramp", inner)
        levels = _axis(group, "output_levels", inner)
        times = _axis(group, "sample_times", inner)
        current = _list(_attribute(group, "output_current", inner), f"{inner} output_current")
        if current.size != len(levels) * len(times):
            raise EcsmError(f"{inner}: {current.size} output_current values for {len(levels)} levels x "
                            f"{len(times)} times")
        capacitance = _list(_attribute(group, "output_capacitance", inner), f"{inner} output_capacitance")
        try:
            tables.append(SlewTable(slew=slew * units.time, ramp=ramp * units.time, levels=levels * units.voltage,
                                    times=times * units.time,
                                    current=current.reshape(len(levels), len(times)) * units.current,
                                    capacitance=capacitance * units.capacitance))
        except (DriverError, MeasureError) as error:
            raise EcsmError(f"{inner}: {error}") from error
    try:
        return Driver(vdd=shared["supply_voltage"][0] * units.voltage, input_rising=expected == "rise",
                      rising=edge == "rise", ramp_share=shared["ramp_share"][0], tables=tables)
    except DriverError as error:
        raise EcsmError(f"{where} {DRIVER}: {error}") from error


@dataclass
class EcsmLibrary:
    path: Path
    header: dict
    cells: dict


UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")
THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
              "nom_voltage")


def read_header(library, path):
    """The units and thresholds of the library group, each given once."""
    where = f"{path}: library"
    attributes = {}
    for name in UNITS:
        attributes[name] = _attribute(library, name, where)
        try:
            liberty.unit(attributes[name])
        except ValueError as error:
            raise EcsmError(f"{where} {name}: {error}") from error
    capacitance = _attribute(library, "capacitive_load_unit", where)
    if not (isinstance(capacitance, list) and len(capacitance) == 2):
        raise EcsmError(f"{where}: capacitive_load_unit {capacitance} is not a scale and a unit")
    attributes["capacitive_load_unit"] = capacitance
    for name in THRESHOLDS:
        attributes[name] = _number(_attribute(library, name, where), f"{where} {name}")
    try:
        units = liberty.Units(SimpleNamespace(attributes=attributes))
    except ValueError as error:
        raise EcsmError(f"{where} capacitive_load_unit: {error}") from error
    return attributes, units


def read(path):
    """The waveform sets and driver models of every cell of an ECSM file, read as a delay calculator reads
    them."""
    path = Path(path)
    if not path.exists():
        raise EcsmError(f"missing ECSM file {path}")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise EcsmError(f"{path}: not Liberty: {error}") from error
    attributes, units = read_header(library, path)
    templates = {_text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    cells = {}
    for cell in library.get_groups("cell"):
        name = _text(cell.args[0]) if cell.args else ""
        if not name:
            raise EcsmError(f"{path}: a cell group has no name")
        if name in cells:
            raise EcsmError(f"{path}: cell {name} is named more than once")
        arcs = []
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                pin_name = _text(_attribute(timing, "related_pin", f"{path}: {name} timing"))
                where = f"{path}: {name} {pin_name}"
                sense = _text(_attribute(timing, "timing_sense", where))
                when = _attribute(timing, "when", where, needed=False)
                for table in NLDM:
                    read_table(_one(timing, table, where), f"{where} {table}")
                sets, drivers = {}, {}
                for edge in EDGES:
                    transition = _one(timing, f"{edge}_transition", where)
                    sets[edge] = read_set(transition, units, f"{where} {edge}_transition", templates)
                    drivers[edge] = read_driver(transition, units, f"{where} {edge}_transition", sense, edge)
                arcs.append(Arc(pin_name, sense, _text(when) if when is not None else None, sets, drivers))
        if not arcs:
            raise EcsmError(f"{path}: {name} has no timing group")
        cells[name] = arcs
    return EcsmLibrary(path, attributes, cells)


def remove_cells(path, cells):
    """Rewrite an ECSM file without the groups of `cells`."""
    text = Path(path).read_text()
    for cell in cells:
        start, end = _cell_span(text, cell, path)
        text = text[:start] + text[end:].removeprefix("\n")
    write_whole(path, text)


def remove_drivers(path, items):
    """Rewrite an ECSM file without the driver groups of `items`, each CELL/PIN-SENSE[-when-WHEN]-EDGE as
    kupole check driver names an arc and output edge."""
    text = Path(path).read_text()
    for item in items:
        cell, _, arc = item.partition("/")
        pin, sense, rest = arc.split("-", 2)
        when, edge = (rest.rsplit("-", 1)[0].removeprefix("when-"), rest.rsplit("-", 1)[1]) \
            if rest.startswith("when-") else (None, rest)
        start, end = _cell_span(text, cell, path)
        body = text[start:end]
        found = None
        for timing in re.finditer(r"^ *timing \(\) {\n", body, re.MULTILINE):
            stop = _group_end(body, timing.end(), f"{path}: {cell}")
            group = body[timing.end():stop]
            stated = re.search(r'when : "([^"]*)";', group)
            if (f'related_pin : "{pin}";' in group and f"timing_sense : {sense};" in group
                    and (stated.group(1).replace(" ", "") if stated else None) == when):
                found = (timing.end(), stop)
                break
        if found is None:
            raise EcsmError(f"{path}: {cell} has no timing group of {arc}")
        group = body[found[0]:found[1]]
        transition = re.search(rf"^ *{edge}_transition \(", group, re.MULTILINE)
        opened = group.index("{", transition.end()) + 1
        closed = _group_end(group, opened, f"{path}: {cell} {arc}")
        inner = group[opened:closed]
        kept = inner
        for driver in reversed(list(re.finditer(rf"^ *{DRIVER} \([^)]*\) {{\n", inner, re.MULTILINE))):
            stop = _group_end(inner, driver.end(), f"{path}: {cell} {arc}")
            kept = kept[:driver.start()] + kept[stop:].removeprefix("\n")
        group = group[:opened] + kept + group[closed:]
        body = body[:found[0]] + group + body[found[1]:]
        text = text[:start] + body + text[end:]
    write_whole(path, text)


def _cell_span(text, cell, path):
    """Where the group of `cell` begins and ends in the text of a library."""
    found = re.search(rf"^ *cell \({re.escape(cell)}\) {{\n", text, re.MULTILINE)
    if not found:
        raise EcsmError(f"{path}: no cell {cell}")
    return found.start(), _group_end(text, found.end(), f"{path}: {cell}")


def _group_end(text, start, where):
    """The index just past the brace that closes a group whose body begins at `start`."""
    depth, end = 1, start
    while depth:
        found = [index for index in (text.find("{", end), text.find("}", end)) if index >= 0]
        if not found:
            raise EcsmError(f"{where}: the group is not closed")
        end = min(found)
        depth += 1 if text[end] == "{" else -1
        end += 1
    return end


def crossing_at(times, fractions, fraction):
    """The time at which a waveform of crossing times passes `fraction`, linear between fractions."""
    if not fractions[0] <= fraction <= fractions[-1]:
        raise EcsmError(f"the fraction {fraction} lies outside the waveform's {fractions[0]} to {fractions[-1]}")
    return float(np.interp(fraction, fractions, times))


def delay_and_slew(times, fractions, header, rising):
    """Delay and slew of a waveform of crossing times, by the library's thresholds."""
    edge = "rise" if rising else "fall"
    delay = crossing_at(times, fractions, header[f"output_threshold_pct_{edge}"] / 100)
    lower = crossing_at(times, fractions, header[f"slew_lower_threshold_pct_{edge}"] / 100)
    upper = crossing_at(times, fractions, header[f"slew_upper_threshold_pct_{edge}"] / 100)
    return delay, (upper - lower) * header["slew_derate_from_library"]


def excerpt(path, cell, output, generator):
    """The ECSM file's header and one cell's group, as a sample that names its generator; the file is
    read whole first, so a sample is only taken from a file that the reader accepts."""
    path = Path(path)
    if cell not in read(path).cells:
        raise EcsmError(f"{path}: no cell {cell}")
    text = path.read_text()
    start, end = _cell_span(text, cell, path)
    first = re.search(r"^ *cell \(", text, re.MULTILINE)
    origin, header = text[:first.start()].split("\n", 1)
    origin = origin.removeprefix("/* ").removesuffix(" */")
    write_whole(output, f"/* written by {generator} from {path.name}, itself {origin} */\n"
                        f"{header}{text[start:end]}}}\n")
    return output
