"""NLDM Liberty writer; the header is the shipped library's of the same flavour and corner."""

import re

import numpy as np

from kupole.char.decks import FEMTO, PICO
from kupole.spice import write_whole

UNIT_SCALE = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
              "v": 1.0, "mv": 1e-3, "a": 1.0, "ma": 1e-3, "ua": 1e-6, "w": 1.0, "mw": 1e-3,
              "uw": 1e-6, "nw": 1e-9, "pw": 1e-12, "f": 1.0, "pf": 1e-12, "ff": 1e-15,
              "ohm": 1.0, "kohm": 1e3}


def unit(text):
    found = re.fullmatch(r"\s*\"?\s*(\d+(?:\.\d+)?)\s*([a-zA-Z]+)\s*\"?\s*", str(text))
    if not found or found.group(2).lower() not in UNIT_SCALE:
        raise ValueError(f"unknown Liberty unit {text!r}")
    return float(found.group(1)) * UNIT_SCALE[found.group(2).lower()]


class Units:
    def __init__(self, header):
        attributes = header.attributes
        self.time = unit(attributes["time_unit"])
        self.voltage = unit(attributes["voltage_unit"])
        self.current = unit(attributes["current_unit"])
        self.power = unit(attributes["leakage_power_unit"])
        self.resistance = unit(attributes["pulling_resistance_unit"])
        scale, name = attributes["capacitive_load_unit"]
        self.capacitance = float(scale) * unit(f"1{name}")
        self.energy = self.capacitance * self.voltage ** 2


def _number(value):
    return f"{value:.6g}"


def _row(values):
    return ", ".join(_number(value) for value in values)


def _quoted(value):
    if isinstance(value, str) and not re.fullmatch(r"[\w.]+", value):
        return f'"{value.strip(chr(34))}"'
    if isinstance(value, list):
        return f"({', '.join(str(item) for item in value)})"
    return str(value)


def table(kind, template, slews, loads, values, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{_row(slews)}");',
             f'{pad}  index_2 ("{_row(loads)}");',
             f"{pad}  values ( \\"]
    rows = [f'{pad}    "{_row(np.asarray(row) / scale)}"' for row in values]
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def template_name(kind, slews, loads):
    return f"{kind}_template_{len(slews)}x{len(loads)}"


def header_lines(name, header, models, generator,
                 content="characterised by Kupole from the kit netlists in ngspice", declarations=()):
    attributes = dict(header.attributes)
    capacitive = attributes.pop("capacitive_load_unit")
    conditions = dict(header.operating_conditions)
    lines = [f"/* {generator} */",
             f"library ({name}) {{",
             f'  comment : "{content}; header read from {header.source.rsplit("/", 1)[-1]}";']
    for key in ("delay_model", "time_unit", "voltage_unit", "current_unit",
                "pulling_resistance_unit", "leakage_power_unit"):
        lines.append(f"  {key} : {_quoted(attributes.pop(key))};")
    lines.append(f"  capacitive_load_unit ({capacitive[0]},{capacitive[1]});")
    for node, value in header.voltage_map:
        lines.append(f"  voltage_map ({node}, {value});")
    default_conditions = attributes.pop("default_operating_conditions")
    for key, value in attributes.items():
        lines.append(f"  {key} : {_quoted(value)};")
    lines.append(f"  operating_conditions ({conditions.pop('name')}) {{")
    lines += [f"    {key} : {value};" for key, value in conditions.items()]
    lines.append("  }")
    lines.append(f"  default_operating_conditions : {default_conditions};")
    for group, kind in ((header.input_voltage, "input_voltage"), (header.output_voltage, "output_voltage")):
        values = dict(group)
        lines.append(f"  {kind} ({values.pop('name')}) {{")
        lines += [f"    {key} : {value};" for key, value in values.items()]
        lines.append("  }")
    lines += declarations
    templates = {}
    for model in models:
        templates[template_name("delay", model.slews, model.loads)] = model
        templates[template_name("power", model.slews, model.loads)] = model
    units = Units(header)
    for name_, model in sorted(templates.items()):
        slews, loads = axes(model, units)
        group = "power_lut_template" if name_.startswith("power") else "lu_table_template"
        variable = "input_transition_time" if name_.startswith("power") else "input_net_transition"
        lines += [f"  {group} ({name_}) {{",
                  f"    variable_1 : {variable};",
                  "    variable_2 : total_output_net_capacitance;",
                  f'    index_1 ("{_row(slews)}");',
                  f'    index_2 ("{_row(loads)}");',
                  "  }"]
    return lines


def cell_lines(model, units, inside_transition=None):
    """The cell's group; `inside_transition(tables, edge)` gives lines to close each transition table
    with, as the ECSM file's waveform sets."""
    function = model.function
    input_group = model.header.input_voltage["name"]
    output_group = model.header.output_voltage["name"]
    delay_template = template_name("delay", model.slews, model.loads)
    power_template = template_name("power", model.slews, model.loads)
    lines = [f"  cell ({model.cell}) {{",
             f"    area : {_number(model.area)};",
             "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
             "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    powers = []
    for state, power in model.leakage:
        when = " & ".join(pin if value else f"!{pin}" for pin, value in state.items())
        powers.append(power)
        lines += ["    leakage_power () {", f'      when : "{when}";',
                  f"      value : {_number(power / units.power)};", "      related_pg_pin : VDD;", "    }"]
    lines.append(f"    cell_leakage_power : {_number(float(np.mean(powers)) / units.power)};")
    for pin in function.inputs:
        rise = model.capacitance[pin]["rise"] / units.capacitance
        fall = model.capacitance[pin]["fall"] / units.capacitance
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
                  f"      input_voltage : {input_group};",
                  f"      capacitance : {_number(max(rise, fall))};",
                  f"      rise_capacitance : {_number(rise)};",
                  f"      fall_capacitance : {_number(fall)};", "    }"]
    lines += [f"    pin ({function.output}) {{", "      direction : output;",
              f'      function : "{function.expression}";',
              "      related_power_pin : VDD;", "      related_ground_pin : VSS;",
              f"      output_voltage : {output_group};",
              f"      max_capacitance : {_number(model.loads[-1] * FEMTO / units.capacitance)};"]
    slews, loads = axes(model, units)
    for tables in model.groups:
        group = tables.group
        lines += ["      timing () {", f'        related_pin : "{group.pin}";',
                  f"        timing_sense : {group.sense};", "        timing_type : combinational;"]
        if group.when:
            lines.append(f'        when : "{group.when}";')
            lines.append(f'        sdf_cond : "{_sdf_condition(group.when)}";')
        for edge in ("rise", "fall"):
            lines += table(f"cell_{edge}", delay_template, slews, loads, tables.delay[edge],
                           units.time, 8)
            transition = table(f"{edge}_transition", delay_template, slews, loads,
                               tables.transition[edge], units.time, 8)
            if inside_transition:
                transition[-1:-1] = inside_transition(tables, edge)
            lines += transition
        lines.append("      }")
    for tables in model.groups:
        group = tables.group
        lines += ["      internal_power () {", f'        related_pin : "{group.pin}";',
                  "        related_pg_pin : VDD;"]
        if group.when:
            lines.append(f'        when : "{group.when}";')
        for edge in ("rise", "fall"):
            lines += table(f"{edge}_power", power_template, slews, loads, tables.energy[edge],
                           units.energy, 8)
        lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def axes(model, units):
    return ([value * PICO / units.time for value in model.slews],
            [value * FEMTO / units.capacitance for value in model.loads])


def _sdf_condition(when):
    return when.replace("!", "~").replace("&", "&&").replace("|", "||")


def write(path, name, models, generator, declarations=(), inside_transition=None):
    if not models:
        raise ValueError(f"{path}: no cell to write")
    header = models[0].header
    units = Units(header)
    lines = header_lines(name, header, models, generator, declarations=declarations)
    for model in models:
        if model.header.source != header.source and model.header.attributes != header.attributes:
            raise ValueError(f"{model.cell}: its shipped header differs from {header.source}")
        lines += cell_lines(model, units, inside_transition)
    lines.append("}")
    path.parent.mkdir(parents=True, exist_ok=True)
    write_whole(path, "\n".join(lines) + "\n")
    return path

