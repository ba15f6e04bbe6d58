import pytest

from kupole.char import arcs
from kupole.kit import Function

NAND2 = Function("Y", ["A", "B"], "!(A & B)", {"Y": ("nand", ["A", "B"])})
XOR2 = Function("Y", ["A", "B"], "A ^ B", {"Y": ("xor", ["A", "B"])})
AOI22 = Function("Y", ["A1", "A2", "B1", "B2"], "!((A1 & A2) | (B1 & B2))", {
    "a": ("and", ["A1", "A2"]),
    "b": ("and", ["B1", "B2"]),
    "o": ("or", ["a", "b"]),
    "Y": ("not", ["o"]),
})


def test_nand2_side_states():
    assert arcs.side_states(NAND2, "A") == [((("B", True),), "negative_unate")]


def test_nand2_groups():
    groups = arcs.groups(NAND2)
    assert [group.pin for group in groups] == ["A", "B"]
    assert all(group.when is None and group.sense == "negative_unate" for group in groups)


def test_xor2_groups():
    groups = arcs.groups(XOR2)
    assert len(groups) == 4
    found = {(group.pin, group.sense): group.when for group in groups}
    assert found == {
        ("A", "positive_unate"): "!B",
        ("A", "negative_unate"): "B",
        ("B", "positive_unate"): "!A",
        ("B", "negative_unate"): "A",
    }


def test_aoi22_pin_a1():
    states = arcs.side_states(AOI22, "A1")
    assert len(states) == 3
    assert all(dict(side)["A2"] and not (dict(side)["B1"] and dict(side)["B2"]) for side, _ in states)
    groups = [group for group in arcs.groups(AOI22) if group.pin == "A1"]
    assert len(groups) == 1
    assert groups[0].sense == "negative_unate"
    assert groups[0].when is None
    assert len(groups[0].sides) == 3


@pytest.mark.parametrize("function", [NAND2, XOR2, AOI22])
def test_tables_edges(function):
    tables = arcs.tables(function)
    sides = {(table.pin, table.side) for table in tables}
    assert len(sides) == sum(len(arcs.side_states(function, pin)) for pin in function.inputs)
    assert len(tables) == 2 * len(sides)
    for pin, side in sides:
        edges = sorted(table.output_edge for table in tables if (table.pin, table.side) == (pin, side))
        assert edges == ["fall", "rise"]


def test_tables_input_edge():
    opposite = {"rise": "fall", "fall": "rise"}
    senses = set()
    for table in arcs.tables(XOR2):
        senses.add(table.sense)
        if table.sense == "negative_unate":
            assert table.input_edge == opposite[table.output_edge]
        else:
            assert table.input_edge == table.output_edge
    assert senses == {"negative_unate", "positive_unate"}


def test_slowest():
    assert arcs.slowest([1.0, 2.0]) == 1
    assert arcs.slowest([2.0, 1.0]) == 0
    assert arcs.slowest([3.0, 3.0]) == 0
    with pytest.raises(ValueError):
        arcs.slowest([])
