"""The drive matrix of tests/cases/drive.toml, and the load axis that reaches the nets each cell drives."""

import math
from dataclasses import dataclass

from kupole.files import read_toml
from kupole.kit import Kit, KitError
from kupole.spice import ROOT

DRIVE_FILE = ROOT / "tests" / "cases" / "drive.toml"
LOWEST_LOAD_FF = 0.36
# an added end of the axis keeps this many significant digits, rounded outward
DIGITS = 3


class DriveError(ValueError):
    pass


@dataclass(frozen=True)
class Driven:
    net: str
    total_ff: float
    near_end_ff: float


def read(path=DRIVE_FILE):
    """{cell without its flavour: [Driven]}; every entry is checked."""
    data = read_toml(path, DriveError, f"missing {path}: kupole nets writes it")
    if not data:
        raise DriveError(f"{path} holds no cell")
    found = {}
    for cell, entry in data.items():
        where = f"{path}: [{cell}]"
        if not isinstance(entry, dict) or set(entry) != {"largest_total_ff", "smallest_near_end_ff", "nets"}:
            raise DriveError(f"{where} must hold largest_total_ff, smallest_near_end_ff and nets, and nothing else")
        nets = entry["nets"]
        if not isinstance(nets, list) or not nets:
            raise DriveError(f"{where} nets is not a list of one net or more")
        found[cell] = [_driven(where, net) for net in nets]
        largest = max(net.total_ff for net in found[cell])
        smallest = min(net.near_end_ff for net in found[cell])
        if _number(where, "largest_total_ff", entry["largest_total_ff"]) != largest:
            raise DriveError(f"{where} largest_total_ff {entry['largest_total_ff']:g} is not the largest total "
                             f"of its nets, {largest:g}")
        if _number(where, "smallest_near_end_ff", entry["smallest_near_end_ff"]) != smallest:
            raise DriveError(f"{where} smallest_near_end_ff {entry['smallest_near_end_ff']:g} is not the "
                             f"smallest near end of its nets, {smallest:g}")
    return found


def _driven(where, net):
    if not isinstance(net, dict) or set(net) != {"name", "total_ff", "near_end_ff"} \
            or not isinstance(net["name"], str):
        raise DriveError(f"{where} net {net!r} must hold name, total_ff and near_end_ff, and nothing else")
    total = _number(where, f"{net['name']} total_ff", net["total_ff"])
    near = _number(where, f"{net['name']} near_end_ff", net["near_end_ff"])
    if near > total:
        raise DriveError(f"{where} {net['name']} has a near end of {near:g} fF, above its total of {total:g} fF")
    return Driven(net["name"], total, near)


def _number(where, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise DriveError(f"{where} {key} is {value!r}, not a capacitance above zero")
    return float(value)


def driven(cell, matrix, path=DRIVE_FILE):
    """The nets that `cell`, a full cell name, drives in every flavour."""
    try:
        base, _ = Kit.flavour(cell)
    except KitError as error:
        raise DriveError(str(error)) from error
    if base not in matrix:
        raise DriveError(f"{path} has no [{base}], so nothing says which nets {cell} drives")
    return matrix[base]


def _outward(value, down):
    step = 10.0 ** (math.floor(math.log10(value)) - DIGITS + 1)
    rounded = (math.floor if down else math.ceil)(round(value / step, 9)) * step
    return float(f"{rounded:.{DIGITS}g}")


def reach(loads, nets):
    """The load axis `loads` (fF) extended to 0.36 fF and to the smallest near end of `nets` at the bottom,
    and to their largest total at the top, each added end rounded outward to three digits."""
    loads = list(loads)
    if loads[0] > LOWEST_LOAD_FF:
        loads.insert(0, LOWEST_LOAD_FF)
    if nets:
        nearest = min(net.near_end_ff for net in nets)
        largest = max(net.total_ff for net in nets)
        if loads[0] > nearest:
            loads.insert(0, _outward(nearest, down=True))
        if loads[-1] < largest:
            loads.append(_outward(largest, down=False))
    return loads


def uncovered(cell, loads, nets):
    """One line for the first load of `nets` that the axis `loads` does not reach, or None."""
    if loads[0] > LOWEST_LOAD_FF:
        return f"{cell}: the load axis starts at {loads[0]:g} fF, above {LOWEST_LOAD_FF:g} fF"
    for net in nets:
        if net.near_end_ff < loads[0]:
            return (f"{cell}: the load axis starts at {loads[0]:g} fF, above the {net.near_end_ff:g} fF "
                    f"near end of {net.net}")
        if net.total_ff > loads[-1]:
            return (f"{cell}: the load axis ends at {loads[-1]:g} fF, below the {net.total_ff:g} fF "
                    f"total of {net.net}")
    return None
