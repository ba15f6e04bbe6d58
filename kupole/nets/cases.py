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


def _known(path, where, table, keys):
    if not isinstance(table, dict):
        raise NetError(f"{path}: {where} is not a table")
    unknown = sorted(set(table) - keys)
    if unknown:
        raise NetError(f"{path}: {where} has unknown keys {', '.join(unknown)}")
    missing = sorted(keys - set(table))
    if missing:
        raise NetError(f"{path}: {where} lacks {', '.join(missing)}")


def _positive(path, where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise NetError(f"{path}: {where}: {key} {value!r} is not a positive number")
    return float(value)


def _segments(path, where, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise NetError(f"{path}: {where}: segments {value!r} is not a whole number of one or more")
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
        per_cm[part] = {key: _positive(path, f"[book] {part}", key, value)
                        for key, value in book[part].items()}
    segments = _segments(path, "[book]", book["segments"])
    load = _positive(path, "[book]", "load_ff", book["load_ff"]) * FEMTO
    branches = [_positive(path, "[book]", "branch_cm", value) for value in book["branch_cm"]]
    if len(branches) != 2:
        raise NetError(f"{path}: [book]: branch_cm names {len(branches)} lengths, not 2")
    source = _positive(path, "[book]", "source_ohm", book["source_ohm"])
    ramp = _positive(path, "[book]", "ramp_ps", book["ramp_ps"]) * PICO
    nets = []
    for kind in book["kinds"]:
        if kind not in KINDS:
            raise NetError(f"{path}: [book]: unknown element kind {kind!r}")
        for length in book["input_cm"]:
            length = _positive(path, "[book]", "input_cm", length)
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
    inductance = _positive(path, "[asap7]", "ph_per_um", family["ph_per_um"]) * PICO / MICRON
    source = _positive(path, "[asap7]", "source_ohm", family["source_ohm"])
    ramp = _positive(path, "[asap7]", "ramp_ps", family["ramp_ps"]) * PICO
    nets = []
    for number, case in enumerate(family["net"], 1):
        where = f"[[asap7.net]] {number}"
        _known(path, where, case, NET_KEYS)
        topology, kind, layer = case["topology"], case["kind"], case["layer"]
        lengths = case["length_um"] if isinstance(case["length_um"], list) else [case["length_um"]]
        loads = case["load_ff"] if isinstance(case["load_ff"], list) else [case["load_ff"]]
        lengths = [_positive(path, where, "length_um", value) for value in lengths]
        loads = [_positive(path, where, "load_ff", value) * FEMTO for value in loads]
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
        try:
            kit.ports(f"{cell}_ASAP7_75t_R")
        except KitError as error:
            raise NetError(f"{path}: [drive] {cell}: {error}") from error
        unknown = [name for name in nets if name not in names]
        if unknown:
            raise NetError(f"{path}: [drive] {cell} names nets not in the case list: "
                           f"{', '.join(unknown)}")
    return {cell: list(nets) for cell, nets in drive.items()}
