import itertools
import re

import pytest

from kupole.char.liberty import unit
from kupole.kit import Kit, KitError


def truth_table(function):
    return {values: function.evaluate(dict(zip(function.inputs, values)))
            for values in itertools.product((False, True), repeat=len(function.inputs))}


def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


def test_unknown_corner():
    with pytest.raises(KitError):
        Kit(corner="nocorner")


def test_nand2_function():
    function = Kit().function("NAND2x1p5_ASAP7_75t_R")
    assert function.inputs == ["A", "B"]
    assert truth_table(function) == {values: not all(values) for values in truth_table(function)}


def test_xor2_function():
    function = Kit().function("XOR2xp5_ASAP7_75t_L")
    assert function.inputs == ["A", "B"]
    assert truth_table(function) == {values: values[0] != values[1] for values in truth_table(function)}


def test_maji_function():
    function = Kit().function("MAJIxp5_ASAP7_75t_SL")
    assert len(function.inputs) == 3
    assert truth_table(function) == {values: sum(values) < 2 for values in truth_table(function)}


def test_area_from_lef():
    assert Kit().area("INVx8_ASAP7_75t_R") == pytest.approx(0.54 * 0.27)


def test_netlist_devices_renamed():
    lines = Kit().netlist("INVx8_ASAP7_75t_R").splitlines()
    assert not [line for line in lines if line[:1] in ("M", "m")]
    assert not [line for line in lines if re.search(r"\bW=", line, re.I)]
    assert [line for line in lines if line.startswith("N")]


@pytest.mark.parametrize("method", ["netlist", "area", "function", "header"])
def test_not_an_asap7_cell_name(method):
    with pytest.raises(KitError):
        getattr(Kit(), method)("INVx8")


def test_header():
    header = Kit().header("INVx8_ASAP7_75t_R")
    fractions = header.fractions()
    for edge in ("rise", "fall"):
        assert fractions[f"slew_lower_{edge}"] == pytest.approx(0.1)
        assert fractions[f"slew_upper_{edge}"] == pytest.approx(0.9)
    assert fractions["slew_derate"] == pytest.approx(1.0)
    assert header.vdd == pytest.approx(0.7)


def test_unit():
    assert unit("1ps") == pytest.approx(1e-12)
    assert unit('"1pW"') == pytest.approx(1e-12)
    assert unit("1fF") == pytest.approx(1e-15)
    with pytest.raises(ValueError):
        unit("1parsec")
