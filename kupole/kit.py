"""The ASAP7 kit as installed: cell netlists, functions, areas and the shipped Liberty header."""

import gzip
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from liberty.parser import parse_liberty

from kupole.char.liberty import Units

KITS = ("asap7",)
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = {"tt": "TT", "ss": "SS", "ff": "FF"}
LIBERTY_FAMILIES = ("INVBUF", "SIMPLE", "AO", "OA")
# setRC.tcl is in the units of the first Liberty the flow reads; every shipped one states the same
REFERENCE_CELL = "INVx8_ASAP7_75t_R"
MICRON = 1e-6


class KitError(RuntimeError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


@dataclass
class Header:
    """What a written library takes from the shipped one: units, thresholds and conditions."""

    attributes: dict
    voltage_map: list
    operating_conditions: dict
    input_voltage: dict
    output_voltage: dict
    source: str

    def number(self, name):
        return float(self.attributes[name])

    @property
    def vdd(self):
        return self.number("nom_voltage")

    @property
    def temperature(self):
        return self.number("nom_temperature")

    def fractions(self):
        """Delay and slew thresholds as fractions of the swing, per output edge."""
        pct = {name: self.number(name) / 100 for name in self.attributes if name.endswith("_pct_rise")
               or name.endswith("_pct_fall")}
        return {
            "input_rise": pct["input_threshold_pct_rise"],
            "input_fall": pct["input_threshold_pct_fall"],
            "output_rise": pct["output_threshold_pct_rise"],
            "output_fall": pct["output_threshold_pct_fall"],
            "slew_lower_rise": pct["slew_lower_threshold_pct_rise"],
            "slew_upper_rise": pct["slew_upper_threshold_pct_rise"],
            "slew_lower_fall": pct["slew_lower_threshold_pct_fall"],
            "slew_upper_fall": pct["slew_upper_threshold_pct_fall"],
            "slew_derate": self.number("slew_derate_from_library"),
        }


@dataclass
class Function:
    output: str
    inputs: list
    expression: str
    assignments: dict = field(default_factory=dict)

    def evaluate(self, values):
        wires = dict(values)
        for name, (kind, operands) in self.assignments.items():
            wires[name] = _gate(kind, [wires[operand] for operand in operands])
        return wires[self.output]


def _gate(kind, values):
    if kind == "not":
        return not values[0]
    if kind == "buf":
        return values[0]
    if kind in ("and", "nand"):
        value = all(values)
    elif kind in ("or", "nor"):
        value = any(values)
    elif kind in ("xor", "xnor"):
        value = sum(values) % 2 == 1
    else:
        raise KitError(f"unknown Verilog primitive {kind}")
    return not value if kind in ("nand", "nor", "xnor") else value


_LIBERTY_OPERATOR = {"and": " & ", "nand": " & ", "or": " | ", "nor": " | ", "xor": " ^ ", "xnor": " ^ "}


class Kit:
    def __init__(self, name="asap7", corner="tt"):
        if name not in KITS:
            raise KitError(f"unknown kit '{name}': this machine has {', '.join(KITS)}")
        if corner not in CORNERS:
            raise KitError(f"unknown corner '{corner}' of {name}: {', '.join(CORNERS)}")
        self.name = name
        self.corner = corner
        self.root = pdk_root() / "asap7"
        self.platform = flow_home() / "platforms" / "asap7"
        for path in (self.root, self.platform):
            if not path.is_dir():
                raise KitError(f"{name} is not installed: {path} is missing")
        for path in (self.models, self.osdi):
            if not path.is_file():
                raise KitError(f"{name} is not installed whole: {path} is missing (PDK_ROOT is {pdk_root()})")

    @property
    def models(self):
        return self.root / "models" / "ngspice" / f"7nm_{CORNERS[self.corner]}.pm"

    @property
    def osdi(self):
        return self.root / "models" / "osdi" / "bsimcmg.osdi"

    @staticmethod
    def flavour(cell):
        found = re.fullmatch(r"(\w+?)_ASAP7_75t_(R|L|SL)", cell)
        if not found:
            raise KitError(f"{cell} is not an ASAP7 7.5-track cell name")
        return found.group(1), found.group(2)

    def spice_file(self, flavour):
        return self.root / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"

    def netlist(self, cell):
        """The cell's subcircuit from the kit's .sp, with the subcircuits it calls.

        Devices are renamed to start with N and lose W, as the OSDI build of BSIM-CMG requires.
        """
        _, flavour = self.flavour(cell)
        blocks = _subcircuits(str(self.spice_file(flavour)))
        if cell not in blocks:
            raise KitError(f"{cell} is not in {self.spice_file(flavour)}")
        lines, seen = [], set()

        def collect(name):
            if name in seen:
                return
            seen.add(name)
            if name not in blocks:
                raise KitError(f"{cell}: subcircuit {name} is not in {self.spice_file(flavour)}")
            for line in blocks[name]:
                if line[:1] in ("x", "X"):
                    collect(line.split()[-1])
            lines.extend(_device_line(line) for line in blocks[name])

        collect(cell)
        return "\n".join(lines) + "\n"

    def ports(self, cell):
        _, flavour = self.flavour(cell)
        blocks = _subcircuits(str(self.spice_file(flavour)))
        if cell not in blocks:
            raise KitError(f"{cell} is not in {self.spice_file(flavour)}")
        return blocks[cell][0].split()[2:]

    def function(self, cell):
        """Output, inputs and Liberty function from the platform's Verilog model."""
        base, _ = self.flavour(cell)
        name = f"{base}_ASAP7_75t_R"
        for path in sorted((self.platform / "verilog" / "stdcell").glob("asap7sc7p5t_*_RVT_*.v")):
            text = path.read_text()
            found = re.search(rf"module {name} \((.*?)\);(.*?)endmodule", text, re.S)
            if found:
                return _parse_function(name, found.group(2))
        raise KitError(f"no Verilog model of {name} in {self.platform / 'verilog' / 'stdcell'}")

    def area(self, cell):
        _, flavour = self.flavour(cell)
        lef = self.platform / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef"
        if not lef.exists():
            raise KitError(f"missing LEF {lef}")
        found = re.search(rf"^MACRO {cell}\n(.*?)^END {cell}", lef.read_text(), re.S | re.M)
        if not found:
            raise KitError(f"{cell} is not in {lef}")
        size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", found.group(1))
        return float(size.group(1)) * float(size.group(2))

    def shipped_liberty(self, cell):
        """The shipped Liberty file of the cell's flavour and this corner that holds the cell."""
        _, flavour = self.flavour(cell)
        folder = self.platform / "lib" / "NLDM"
        for family in LIBERTY_FAMILIES:
            files = sorted(folder.glob(
                f"asap7sc7p5t_{family}_{FLAVOURS[flavour]}_{CORNERS[self.corner]}_nldm_*.lib*"))
            if files:
                path = files[-1]
                if f"cell ({cell})" in _liberty_text(str(path)):
                    return path
        raise KitError(f"{cell} is in no shipped Liberty of {self.corner} under {folder}")

    def header(self, cell):
        return _header(str(self.shipped_liberty(cell)))

    def layer_rc(self, layer):
        """Resistance (ohm/m) and capacitance (F/m) of a routing layer from the platform's setRC.tcl.

        OpenROAD reads these figures per micron in the units of the first Liberty it loads, so they
        are scaled by the shipped header's resistance and capacitance units.
        """
        path = self.platform / "setRC.tcl"
        layers = _layer_rc(str(path))
        if layer not in layers:
            raise KitError(f"layer {layer} is not in {path}: it sets {', '.join(sorted(layers))}")
        units = Units(self.header(REFERENCE_CELL))
        resistance, capacitance = layers[layer]
        return resistance * units.resistance / MICRON, capacitance * units.capacitance / MICRON

    def index(self, cell):
        """Slew and load index of the cell's delay tables in the shipped library (ps, fF)."""
        text = _liberty_text(str(self.shipped_liberty(cell)))
        block = _cell_block(text, cell)
        found = re.search(r'cell_(?:rise|fall)\s*\(\w+\)\s*\{\s*index_1\s*\("([^"]*)"\);'
                          r'\s*index_2\s*\("([^"]*)"\);', block)
        if not found:
            raise KitError(f"{cell}: no delay table index in {self.shipped_liberty(cell)}")
        return ([float(value) for value in found.group(1).split(",")],
                [float(value) for value in found.group(2).split(",")])


@lru_cache(maxsize=2)
def _layer_rc(path):
    if not Path(path).exists():
        raise KitError(f"missing {path}")
    layers = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith("set_layer_rc -layer"):
            continue
        found = re.fullmatch(r"set_layer_rc -layer (\w+) -resistance (\S+) -capacitance (\S+)\s*", line)
        if not found:
            raise KitError(f"{path}:{number}: not a layer's resistance and capacitance: {line}")
        try:
            layers[found.group(1)] = (float(found.group(2)), float(found.group(3)))
        except ValueError as error:
            raise KitError(f"{path}:{number}: {error}") from error
    if not layers:
        raise KitError(f"{path} sets no layer resistance and capacitance")
    return layers


def _device_line(line):
    line = re.sub(r"\s\$.*", "", line)
    if line[:1] in ("m", "M"):
        line = "N" + line
        line = re.sub(r"\s[Ww]=\S+", "", line)
    return line


@lru_cache(maxsize=4)
def _subcircuits(path):
    if not Path(path).exists():
        raise KitError(f"missing netlist {path}")
    joined = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and joined:
            joined[-1] += " " + raw[1:].strip()
        else:
            joined.append(raw.strip())
    blocks, current = {}, None
    for line in joined:
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".subckt"):
            current = line.split()[1]
            blocks[current] = [line]
        elif current:
            blocks[current].append(line)
            if lower.startswith(".ends"):
                current = None
    return blocks


def _parse_function(name, body):
    outputs = re.findall(r"^\s*output\s+([\w\s,]+);", body, re.M)
    inputs = re.findall(r"^\s*input\s+([\w\s,]+);", body, re.M)
    outputs = [pin.strip() for group in outputs for pin in group.split(",")]
    inputs = [pin.strip() for group in inputs for pin in group.split(",")]
    if len(outputs) != 1:
        raise KitError(f"{name}: expected one output, found {outputs}")
    section = body.split("// Timing")[0]
    assignments, expressions = {}, {pin: pin for pin in inputs}
    for kind, args in re.findall(r"^\s*(not|buf|and|nand|or|nor|xor|xnor)\s*\(([^)]*)\);", section, re.M):
        target, *operands = [arg.strip() for arg in args.split(",")]
        assignments[target] = (kind, operands)
        parts = [expressions[operand] for operand in operands]
        if kind == "not":
            text = f"!{parts[0]}"
        elif kind == "buf":
            text = parts[0]
        else:
            text = "(" + _LIBERTY_OPERATOR[kind].join(parts) + ")"
            if kind in ("nand", "nor", "xnor"):
                text = f"!{text}"
        expressions[target] = text
    if outputs[0] not in expressions:
        raise KitError(f"{name}: the Verilog model never drives {outputs[0]}")
    expression = expressions[outputs[0]]
    if expression.startswith("(") and expression.endswith(")") and _balanced(expression[1:-1]):
        expression = expression[1:-1]
    return Function(outputs[0], inputs, expression, assignments)


def _balanced(text):
    depth = 0
    for char in text:
        depth += {"(": 1, ")": -1}.get(char, 0)
        if depth < 0:
            return False
    return depth == 0


@lru_cache(maxsize=8)
def _liberty_text(path):
    if not Path(path).exists():
        raise KitError(f"missing Liberty {path}")
    opener = gzip.open if path.endswith(".gz") else open
    with opener(path, "rt") as handle:
        return handle.read()


def _cell_block(text, cell):
    start = text.find(f"cell ({cell})")
    if start < 0:
        raise KitError(f"{cell} is not in the shipped library")
    depth, position = 0, text.index("{", start)
    for position in range(position, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position + 1]
    raise KitError(f"{cell}: unterminated group in the shipped library")


HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit", "nom_process", "nom_temperature",
    "nom_voltage", "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_derate_from_library", "default_operating_conditions",
)


@lru_cache(maxsize=8)
def _header(path):
    text = _liberty_text(path)
    first = text.find("\n  cell (")
    if first < 0:
        raise KitError(f"no cell in {path}")
    library = parse_liberty(text[:first] + "\n}\n")
    attributes = {}
    for name in HEADER_ATTRIBUTES:
        value = library[name]
        if value is None:
            raise KitError(f"{path}: header has no {name}")
        attributes[name] = value
    conditions = library.get_groups("operating_conditions")
    if len(conditions) != 1:
        raise KitError(f"{path}: expected one operating_conditions group")

    def group(kind):
        found = library.get_groups(kind)
        if len(found) != 1:
            raise KitError(f"{path}: expected one {kind} group")
        return {"name": str(found[0].args[0]),
                **{item.name: item.value for item in found[0].attributes}}

    voltage_map = [tuple(str(arg) for arg in attribute.value)
                   for attribute in library.attributes if attribute.name == "voltage_map"]
    return Header(
        attributes=attributes,
        voltage_map=voltage_map,
        operating_conditions=group("operating_conditions"),
        input_voltage=group("input_voltage"),
        output_voltage=group("output_voltage"),
        source=path,
    )
