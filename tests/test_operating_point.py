"""BUFx4's operating point in each flavour, input state and output condition, by every method, first in
a fresh worker and again after decks of other cells."""

import itertools

import pytest

from kupole import pending
from kupole.char import arcs, decks
from kupole.char.decks import FEMTO, PICO
from kupole.char.forced import forced_sweep
from kupole.spice import OPERATING_POINT_METHODS, Cache, Pool, Sweep

FLAVOURS = ("R", "L", "SL")
# the output free, or held at a share of VDD through a voltage source
OUTPUTS = (None, 0.0, 0.5, 1.0)
AGREEMENT = 1e-6
PREFIX = "kupole-test:operating-point:"
# the reason a listed case may give: each method's Newton iterations never settle
NO_CONVERGENCE = "Too many iterations without convergence"


def item(cell, high, output, vdd):
    held = "free" if output is None else f"{output * vdd:g}V"
    return f"{cell}/A-{'high' if high else 'low'}/output-{held}"


CASES = [(f"BUFx4_ASAP7_75t_{flavour}", high, output)
         for flavour in FLAVOURS for high in (False, True) for output in OUTPUTS]


def survey_sweep(kit, cell, high, output):
    """The cell's deck with every node saved, and the survey of methods as its procedure."""
    function, header = kit.function(cell), kit.header(cell)
    if output is None:
        sweep = decks.leakage_sweep(kit, cell, function, header)
        points = [point for point in sweep.points if (point["level_a"] > 0) == high]
    else:
        sweep = forced_sweep(kit, cell, function, header, {"A": high}, [output * header.vdd])
        points = sweep.points
    deck = "\n".join(line for line in sweep.deck.splitlines() if not line.startswith(".save"))
    return Sweep(sweep.name, deck, "kupole.char.forced:method_survey", points, {})


def other_decks(kit):
    """Operating points of three other cells and one transient of a fourth."""
    sweeps = []
    for cell in ("INVx8_ASAP7_75t_R", "NAND2x1p5_ASAP7_75t_L", "AOI22xp5_ASAP7_75t_SL"):
        sweeps.append(decks.leakage_sweep(kit, cell, kit.function(cell), kit.header(cell)))
    cell = "XOR2xp5_ASAP7_75t_L"
    function = kit.function(cell)
    table = arcs.tables(function)[0]
    sweeps.append(decks.arc_sweep(kit, cell, function, kit.header(cell), table,
                                  [{"slew": 20 * PICO, "cload": 1.44 * FEMTO}]))
    return sweeps


def spread(voltages):
    """The largest difference of a node voltage between two methods that both found the point."""
    worst = 0.0
    for first, second in itertools.combinations(voltages.values(), 2):
        for node in first.keys() & second.keys():
            worst = max(worst, abs(first[node] - second[node]))
    return worst


def test_the_spread_is_the_largest_node_difference_whichever_method_comes_first():
    small = {"newton": {"y": 0.1, "a": 0.0}, "gmin": {"y": 0.1 + 2e-7, "a": 0.0}}
    large = {"source": {"y": 0.1, "a": 3e-6}}
    assert spread({**small, **large}) == pytest.approx(3e-6)
    assert spread({**large, **small}) == pytest.approx(3e-6)
    assert spread({"newton": {"y": 0.1}}) == 0.0


@pytest.mark.parametrize("cell, high, output", CASES)
def test_bufx4_operating_point_by_every_method_first_and_after_other_cells(kit, tmp_path, cell, high, output):
    key = PREFIX + item(cell, high, output, kit.header(cell).vdd)
    listed = key in pending.rows()
    sweep = survey_sweep(kit, cell, high, output)
    with Pool([kit.osdi], [kit.models], workers=1, cache=tmp_path / "first") as pool:
        first = pool.run([sweep])[0][0]
        pool.run(other_decks(kit))
        pool.cache = Cache(tmp_path / "after")
        after = pool.run([sweep])[0][0]
    for survey in (first, after):
        voltages, failures = survey["voltages"], survey["failures"]
        assert set(voltages) | set(failures) == {name for name, _ in OPERATING_POINT_METHODS}
        if listed:
            assert not voltages, f"{key} stands on the pending list, yet {', '.join(voltages)} found the point"
            assert all(NO_CONVERGENCE in failure for failure in failures.values()), failures
        else:
            assert voltages, f"no method finds the point: {failures}"
            assert spread(voltages) <= AGREEMENT
    assert first["failures"].keys() == after["failures"].keys()
    for method in first["voltages"]:
        assert spread({"first": first["voltages"][method], "after": after["voltages"][method]}) <= AGREEMENT


def test_every_listed_operating_point_names_a_case(kit):
    items = {PREFIX + item(cell, high, output, kit.header(cell).vdd) for cell, high, output in CASES}
    assert {key for key in pending.rows() if key.startswith(PREFIX)} <= items
