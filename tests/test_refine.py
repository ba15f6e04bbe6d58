import math
from types import SimpleNamespace

import pytest

from kupole.char import arcs
from kupole.char.characterise import AXIS_LIMIT, Characteriser, _chosen, _largest, bilinear, within
from kupole.char.drive import Driven
from kupole.char.decks import ECSM_FRACTIONS
from kupole.kit import Function

INVERTER = Function("Y", ["A"], "!A", {"Y": ("not", ["A"])})
PICO = 1e-12


def waveform(delay):
    """ECSM crossings that scale with the delay, and a holding resistance."""
    return {"crossings": [delay * (0.5 + fraction) for fraction in ECSM_FRACTIONS],
            "holding_resistance": 1e3 * delay / PICO}


class SyntheticKit:
    """A kit whose single inverter has delays given by a formula, in place of ngspice."""

    def __init__(self, delay, slews=(5, 40, 320), loads=(1, 10, 100)):
        self.delay = delay
        self.slews = list(slews)
        self.loads = list(loads)

    def function(self, cell):
        return INVERTER

    def header(self, cell):
        return SimpleNamespace(vdd=0.7)

    def area(self, cell):
        return 1.0

    def index(self, cell):
        return self.slews, self.loads


class SyntheticCharacteriser(Characteriser):
    def measure(self, cell, points):
        measured = {}
        for table in arcs.tables(INVERTER):
            measured[table] = [
                {"delay": self.kit.delay(slew, load) * PICO,
                 "transition": (2 + 0.5 * load) * PICO,
                 "supply_energy": 0.0, "input_time": 1e-12, "stop": 2e-12, "charge": 1e-15,
                 **waveform(self.kit.delay(slew, load) * PICO)}
                for slew, load in points]
        states = [({"A": False}, 0.0), ({"A": True}, 0.0)]
        return INVERTER, self.kit.header(cell), measured, states


def centres_hold(kit, slews, loads):
    grid = [[kit.delay(slew, load) for load in loads] for slew in slews]
    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            slew = (slews[i] + slews[i + 1]) / 2
            load = (loads[j] + loads[j + 1]) / 2
            if not within(kit.delay(slew, load) * PICO, bilinear(slews, loads, grid, slew, load) * PICO):
                return False
    return True


def test_refinement_adds_slews_where_delay_bends_in_slew():
    kit = SyntheticKit(lambda slew, load: 3 + 0.4 * load + 4 * math.sqrt(slew))
    slews, loads, misses = SyntheticCharacteriser(None, kit).refine("INV", limit=AXIS_LIMIT)
    assert misses == []
    assert loads == [0.36, 1, 10, 100]
    assert len(slews) > 3
    assert centres_hold(kit, slews, loads)


def test_refinement_adds_loads_where_delay_bends_in_load():
    kit = SyntheticKit(lambda slew, load: 3 + 0.05 * slew + 20 * math.log1p(load))
    slews, loads, misses = SyntheticCharacteriser(None, kit).refine("INV", limit=AXIS_LIMIT)
    assert misses == []
    assert slews == [5, 40, 320]
    assert len(loads) > 4
    assert centres_hold(kit, slews, loads)


def test_a_step_that_no_grid_resolves_is_a_miss():
    kit = SyntheticKit(lambda slew, load: 10 + (50 if slew * 3 > 100 else 0) + 0.1 * load)
    slews, loads, misses = SyntheticCharacteriser(None, kit).refine("INV", limit=7)
    assert misses
    assert len(slews) == 7
    assert all(miss[2] == "delay" for miss in misses)


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_group_table_takes_the_slowest_side_state(first, second):
    function = Function("Y", ["A", "B", "C"], "!(A & (B | C))",
                        {"X": ("or", ["B", "C"]), "Y": ("nand", ["A", "X"])})

    class ThreeStates(SyntheticCharacteriser):
        def measure(self, cell, points):
            measured = {}
            for table in arcs.tables(function):
                side = dict(table.side)
                delay = first if (side.get("B"), side.get("C")) == (False, True) else second
                measured[table] = [{"delay": delay * PICO, "transition": 10 * delay * PICO,
                                    "supply_energy": 0.0, "input_time": 1e-12, "stop": 2e-12,
                                    "charge": 1e-15, **waveform(delay * PICO)} for _ in points]
            states = [(dict(zip("ABC", bits)), 0.0) for bits in
                      [(a, b, c) for a in (False, True) for b in (False, True) for c in (False, True)]]
            return function, self.kit.header(cell), measured, states

    model = ThreeStates(None, SyntheticKit(lambda s, l: 1.0)).model("AOI", [5, 10], [1, 2])
    pin_a = next(tables for tables in model.groups if tables.group.pin == "A")
    assert len(pin_a.group.sides) == 3
    slowest = max(first, second)
    assert pin_a.delay["rise"][1][1] == pytest.approx(slowest * PICO, rel=1e-6, abs=0)
    assert pin_a.transition["fall"][0][1] == pytest.approx(10 * slowest * PICO, rel=1e-6, abs=0)
    assert list(pin_a.waveform["rise"][1][0]) == pytest.approx(waveform(slowest * PICO)["crossings"], rel=1e-6, abs=0)
    assert pin_a.holding["fall"][0][1] == pytest.approx(waveform(slowest * PICO)["holding_resistance"])


@pytest.mark.parametrize("first, second", [((10.0, 7.0), (8.0, 9.0)), ((8.0, 9.0), (10.0, 7.0))])
def test_delay_of_the_slowest_state_and_the_largest_transition(first, second):
    """Two side states, given in either order, whose slower one changes between two points: the delay
    table follows the slowest state and the transition table takes the larger transition."""
    one = arcs.Table("A", (("B", True),), "negative_unate", "fall")
    other = arcs.Table("A", (("B", False),), "negative_unate", "fall")
    # (delay, transition) in ps at two points
    values = {one: [first, second], other: [(9.0, 8.5), (9.5, 8.5)]}
    measured = {table: [{"delay": d * PICO, "transition": t * PICO} for d, t in values[table]]
                for table in values}
    members = [one, other]
    worst = [arcs.slowest([measured[table][n]["delay"] for table in members]) for n in range(2)]
    delay = _chosen(measured, members, worst, "delay", (1, 2))[0] / PICO
    transition = _largest(measured, members, "transition", (1, 2))[0] / PICO
    assert list(delay) == pytest.approx([max(first[0], 9.0), max(second[0], 9.5)])
    assert list(transition) == pytest.approx([max(first[1], 8.5), max(second[1], 8.5)])


@pytest.mark.parametrize("loads, first", [
    ((0.36, 1.44, 5.76), [0.36, 1.44, 5.76]),
    ((0.3601, 0.72, 1.44), [0.36, 0.3601, 0.72, 1.44]),
])
def test_the_initial_index_starts_at_the_lowest_load_only_when_its_first_load_is_above(loads, first):
    kit = SyntheticKit(lambda slew, load: 1.0, loads=loads)
    assert Characteriser(None, kit).initial_index("INV")[1] == first


def test_the_initial_index_reaches_the_nets_the_cell_drives():
    kit = SyntheticKit(lambda slew, load: 1.0, loads=(5.76, 11.52, 23.04))
    nets = [Driven("long", 47.8868, 0.94717), Driven("short", 1.2, 0.230678)]
    assert Characteriser(None, kit).initial_index("INV", nets)[1] == [0.23, 0.36, 5.76, 11.52, 23.04, 47.9]
