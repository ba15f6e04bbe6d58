"""The case list tests/cases/nets.toml: the book's T-trees, the asap7 nets and the drive matrix."""

from pathlib import Path

from kupole.char.decks import FEMTO, PICO
from kupole.files import read_toml
from kupole.kit import MICRON, Kit, KitError
from kupole.nets.net import KINDS, Line, Net, NetError
from kupole.spice import ROOT

CASES = ROOT / "tests" / "cases"
CASE_LIST = CASES / "nets.toml"
CENTIMETRE = 1e-2
NANO = 1e-9

BOOK_KEYS = {"input_cm", "branch_cm", "kinds", "segments", "load_ff", "source_ohm", "ramp_ps",
             "input", "branch"}
BOOK_LINE_KEYS = {"ohm_per_cm", "nh_per_cm", "pf_per_cm"}
ASAP7_KEYS = {"ph_per_um", "source_ohm", "ramp_ps", "net"}
NET_KEYS = {"topology", "kind", "layer", "length_um", "segments", "load_ff"}


def read(path=CASE_LIST, kit=None):
    """Every net of the case list, in order, and the drive matrix {cell: [net names]}."""
    path = Path(path)
    data = read_toml(path, NetError, f"missing case list {path}")
    _known(path, "the case list", data, {"book", "asap7", "drive"})
    nets = book_nets(path, data.get("book")) + asap7_nets(path, data.get("asap7"), kit or Kit())
    names = [net.name for net in nets]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetError(f"{path}: nets named twice: {', '.join(repeated)}")
    drive = drive_matrix(path, data.get("drive"), names, kit or Kit())
    return nets, drive


# (least, greatest, unit) of each number of the case list; a unit slip lands outside
RANGES = {
    "input_cm": (0.001, 10, "cm"),
    "branch_cm": (0.001, 10, "cm"),
    "length_um": (0.1, 10000, "um"),
    "ohm_per_cm": (0.01, 1e6, "ohm/cm"),
    "nh_per_cm": (0.01, 1000, "nH/cm"),
    "pf_per_cm": (0.01, 100, "pF/cm"),
    "ph_per_um": (0.01, 100, "pH/um"),
    "load_ff": (0.01, 10000, "fF"),
    "source_ohm": (0.01, 1e6, "ohm"),
    "ramp_ps": (0.1, 1e5, "ps"),
}
SEGMENTS = (1, 1000)


def _known(path, where, table, keys):
    if not isinstance(table, dict):
        raise NetError(f"{path}: {where} is not a table")
    unknown = sorted(set(table) - keys)
    if unknown:
        raise NetError(f"{path}: {where} has unknown keys {', '.join(unknown)}")
    missing = sorted(keys - set(table))
    if missing:
        raise NetError(f"{path}: {where} lacks {', '.join(missing)}")


def _number(path, where, key, value):
    """A value of `key` within its range of RANGES, as a float."""
    least, greatest, unit = RANGES[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not least <= value <= greatest:
        raise NetError(f"{path}: {where}: {key} {value!r} is not a number from {least:g} to {greatest:g} {unit}")
    return float(value)


def _list(path, where, key, value, count=None):
    """`value` as a list: a list that is not empty, of `count` entries where given."""
    if not isinstance(value, list) or not value or (count is not None and len(value) != count):
        size = f"{count} entries" if count is not None else "one entry or more"
        raise NetError(f"{path}: {where}: {key} {value!r} is not a list of {size}")
    return value


def _name(path, where, key, value):
    if not isinstance(value, str) or not value:
        raise NetError(f"{path}: {where}: {key} {value!r} is not a name")
    return value


def _segments(path, where, value):
    least, greatest = SEGMENTS
    if isinstance(value, bool) or not isinstance(value, int) or not least <= value <= greatest:
        raise NetError(f"{path}: {where}: segments {value!r} is not a whole number from {least} to {greatest}")
    return value


def _sections(count):
    return f"{count} pi section" + ("s" if count != 1 else "")


def _text(value):
    return f"{value:g}".replace(".", "p")


def book_nets(path, book):
    """Chapter 2, Table 2.1: the 1:2 T-tree for each input-line length, in each element kind."""
    if book is None:
        raise NetError(f"{path}: no [book] family")
    _known(path, "[book]", book, BOOK_KEYS)
    per_cm = {}
    for part in ("input", "branch"):
        _known(path, f"[book] {part}", book[part], BOOK_LINE_KEYS)
        per_cm[part] = {key: _number(path, f"[book] {part}", key, value) for key, value in book[part].items()}
    segments = _segments(path, "[book]", book["segments"])
    load = _number(path, "[book]", "load_ff", book["load_ff"]) * FEMTO
    branches = [_number(path, "[book]", "branch_cm", value)
                for value in _list(path, "[book]", "branch_cm", book["branch_cm"], 2)]
    source = _number(path, "[book]", "source_ohm", book["source_ohm"])
    ramp = _number(path, "[book]", "ramp_ps", book["ramp_ps"]) * PICO
    lengths = [_number(path, "[book]", "input_cm", value)
               for value in _list(path, "[book]", "input_cm", book["input_cm"])]
    nets = []
    for kind in _list(path, "[book]", "kinds", book["kinds"]):
        if kind not in KINDS:
            raise NetError(f"{path}: [book]: unknown element kind {kind!r}")
        for length in lengths:
            lines = [_book_line(per_cm["input"], length, segments, kind)]
            lines += [_book_line(per_cm["branch"], branch, segments, kind) for branch in branches]
            nets.append(Net(
                f"ttree_{kind}_book_in{_text(length)}cm", "ttree", kind, "book", lines, [load, load],
                source, ramp,
                f"1:2 T-tree of Chapter 2, Table 2.1, {kind.upper()}: input line {length:g} cm, "
                f"branches {branches[0]:g} and {branches[1]:g} cm, {_sections(segments)} a line"))
    return nets


def _book_line(per_cm, length, segments, kind):
    inductance = per_cm["nh_per_cm"] * NANO / CENTIMETRE if kind == "rlc" else 0.0
    return Line(length * CENTIMETRE, segments, per_cm["ohm_per_cm"] / CENTIMETRE,
                per_cm["pf_per_cm"] * PICO / CENTIMETRE, inductance)


def asap7_nets(path, family, kit):
    if family is None:
        raise NetError(f"{path}: no [asap7] family")
    _known(path, "[asap7]", family, ASAP7_KEYS)
    inductance = _number(path, "[asap7]", "ph_per_um", family["ph_per_um"]) * PICO / MICRON
    source = _number(path, "[asap7]", "source_ohm", family["source_ohm"])
    ramp = _number(path, "[asap7]", "ramp_ps", family["ramp_ps"]) * PICO
    nets = []
    for number, case in enumerate(_list(path, "[asap7]", "net", family["net"]), 1):
        where = f"[[asap7.net]] {number}"
        _known(path, where, case, NET_KEYS)
        topology, kind, layer = (_name(path, where, key, case[key]) for key in ("topology", "kind", "layer"))
        lengths = case["length_um"] if isinstance(case["length_um"], list) else [case["length_um"]]
        loads = case["load_ff"] if isinstance(case["load_ff"], list) else [case["load_ff"]]
        lengths = [_number(path, where, "length_um", value) for value in _list(path, where, "length_um", lengths)]
        loads = [_number(path, where, "load_ff", value) * FEMTO for value in _list(path, where, "load_ff", loads)]
        segments = _segments(path, where, case["segments"])
        if kind not in KINDS:
            raise NetError(f"{path}: {where}: unknown element kind {kind!r}")
        try:
            resistance, capacitance = kit.layer_rc(layer)
        except KitError as error:
            raise NetError(f"{path}: {where}: {error}") from error
        lines = [Line(length * MICRON, segments, resistance, capacitance,
                      inductance if kind == "rlc" else 0.0) for length in lengths]
        name = f"{topology}_{kind}_{layer.lower()}_{'x'.join(_text(v) for v in lengths)}um_n{segments}"
        described = " then ".join(f"{value:g}" for value in lengths)
        try:
            nets.append(Net(name, topology, kind, "asap7", lines, loads, source, ramp,
                            f"{topology} on {layer}, {kind.upper()}: {described} um, "
                            f"{_sections(segments)} a line"))
        except NetError as error:
            raise NetError(f"{path}: {where}: {error}") from error
    return nets


def drive_matrix(path, drive, names, kit):
    if not isinstance(drive, dict) or not drive:
        raise NetError(f"{path}: no [drive] matrix")
    for cell, nets in drive.items():
        if not isinstance(nets, list) or not nets or not all(isinstance(name, str) for name in nets):
            raise NetError(f"{path}: [drive] {cell} {nets!r} is not a list of one net name or more")
        try:
            kit.ports(f"{cell}_ASAP7_75t_R")
        except KitError as error:
            raise NetError(f"{path}: [drive] {cell}: {error}") from error
        unknown = [name for name in nets if name not in names]
        if unknown:
            raise NetError(f"{path}: [drive] {cell} names nets not in the case list: "
                           f"{', '.join(unknown)}")
    return {cell: list(nets) for cell, nets in drive.items()}
