import re

import numpy as np
import pytest
from test_ecsm import AND, INVERTER, build

from kupole.char import ecsm, liberty
from kupole.char.decks import FEMTO, PICO
from kupole.char.driver import Driver, SlewTable
from kupole.check import ecsm as playback_check

VDD = 0.7
RAMP_SHARE = 0.8
# (slew ps, levels, times) of each table: unequal counts, as the model allows
SHAPES = ((20.0, 31, 200), (80.0, 25, 180))


def slew_table(generator, slew, levels, times, rising):
    slew *= PICO
    ramp = slew / RAMP_SHARE
    levels = np.linspace(-0.25, 1.25, levels) * VDD
    times = np.concatenate((np.linspace(0.0, ramp, 40), ramp + np.geomspace(0.1, 400, times - 40) * PICO))
    share = 1 / (1 + np.exp(-(times - ramp / 2) / (ramp / 8)))
    pull = (VDD - levels) if rising else -levels
    current = 2e-3 * pull[:, None] * share[None, :] + generator.uniform(0, 1e-9, (len(levels), len(times)))
    capacitance = np.array([0.6, -0.2, 0.05]) * FEMTO * generator.uniform(0.9, 1.1, 3)
    return SlewTable(slew=slew, ramp=ramp, levels=levels, times=times, current=current, capacitance=capacitance)


def driver(generator, input_rising, rising):
    tables = [slew_table(generator, *shape, rising) for shape in SHAPES]
    return Driver(vdd=VDD, input_rising=input_rising, rising=rising, ramp_share=RAMP_SHARE, tables=tables)


def with_drivers(kit):
    """The test models with a driver on both edges of the inverter and on the rise of the AND gate."""
    generator = np.random.default_rng(11)
    models = build(kit)
    inverter, gate = (model.groups[0] for model in models)
    inverter.driver = {"rise": driver(generator, False, True), "fall": driver(generator, True, False)}
    gate.driver = {"rise": driver(generator, True, True)}
    # every current value differs from every other
    values = np.concatenate([np.ravel(table.current) for tables in (inverter, gate)
                             for model in tables.driver.values() for table in model.tables])
    assert len(np.unique(values)) == values.size
    return models


@pytest.fixture
def models(kit):
    return with_drivers(kit)


@pytest.fixture
def written(tmp_path, kit):
    return ecsm.write(tmp_path / "test.ecsm.lib", "test", with_drivers(kit), "written by the test")


def test_round_trip(written, models):
    library = ecsm.read(written)
    for model in models:
        [arc] = library.cells[model.cell]
        expected = model.groups[0].driver
        for edge in ecsm.EDGES:
            found = arc.drivers[edge]
            if edge not in expected:
                assert found is None
                continue
            assert (found.input_rising, found.rising) == (expected[edge].input_rising, expected[edge].rising)
            assert found.vdd == pytest.approx(VDD, rel=1e-6, abs=0)
            assert found.ramp_share == pytest.approx(RAMP_SHARE, rel=1e-6, abs=0)
            assert len(found.tables) == len(SHAPES)
            for table, written_table in zip(found.tables, expected[edge].tables):
                for name in ("slew", "ramp", "levels", "times", "current", "capacitance"):
                    assert getattr(table, name) == pytest.approx(getattr(written_table, name), rel=1e-6, abs=0), name


def test_a_file_without_drivers_reads_none(tmp_path, kit):
    path = ecsm.write(tmp_path / "plain.ecsm.lib", "test", build(kit), "written by the test")
    for arcs in ecsm.read(path).cells.values():
        assert all(arc.drivers == {"rise": None, "fall": None} for arc in arcs)


@pytest.mark.parametrize("edge, input_rising, rising", [("rise", True, True), ("rise", False, False)])
def test_the_writer_refuses_a_driver_of_other_edges(tmp_path, kit, edge, input_rising, rising):
    models = build(kit)
    models[0].groups[0].driver = {edge: driver(np.random.default_rng(3), input_rising, rising)}
    with pytest.raises(ecsm.EcsmError, match=f"A negative_unate {edge}_transition: a driver model of a"):
        ecsm.write(tmp_path / "test.ecsm.lib", "test", models, "written by the test")


def first_group(text):
    """The span of the first driver group: the inverter's slew_1 on a rising output."""
    start = text.index(f"{ecsm.DRIVER} (slew_1) {{")
    return start, text.index("}", start) + 1


def attribute(text, name):
    """The value of attribute `name` in the first driver group, as written, without its quotes."""
    start, end = first_group(text)
    found = re.search(rf'{name} : \\?\s*"([^"]*)";', text[start:end])
    return found.group(1)


def numbers(text, name):
    return [item.strip() for item in re.sub(r"\\\s*", " ", attribute(text, name)).split(",")]


def garble_first(path, change):
    text = path.read_text()
    start, end = first_group(text)
    path.write_text(text[:start] + change(text[start:end]) + text[end:])


def swap(values, i, j):
    values = list(values)
    values[i], values[j] = values[j], values[i]
    return ", ".join(values)


def setting(name, value):
    return lambda group, text: re.sub(rf'{name} : "[^"]*";', f'{name} : "{value}";', group)


def listed(name, change):
    return lambda group, text: group.replace(f'"{attribute(text, name)}"', f'"{change(numbers(text, name))}"')


GARBLES = {
    "a current value too few": (listed("output_current", lambda values: ", ".join(values[:-1])),
                                "output_current values for 31 levels x 200 times"),
    "a current value too many": (listed("output_current", lambda values: ", ".join(values + values[-1:])),
                                 "output_current values for 31 levels x 200 times"),
    "levels that do not increase": (listed("output_levels", lambda values: swap(values, 3, 4)),
                                    "output_levels"),
    "times that do not increase": (listed("sample_times", lambda values: swap(values, 50, 51)), "sample_times"),
    "one level": (listed("output_levels", lambda values: values[0]), "output_levels"),
    "a current that is not finite": (listed("output_current", lambda values: ", ".join(["nan"] + values[1:])),
                                     "output_current: a value is not finite"),
    "a level that is not finite": (listed("output_levels", lambda values: ", ".join(values[:-1] + ["inf"])),
                                   "output_levels: a value is not finite"),
    "a time that is not finite": (listed("sample_times", lambda values: ", ".join(values[:-1] + ["inf"])),
                                  "sample_times: a value is not finite"),
    "a capacitance that is not finite": (listed("output_capacitance", lambda values: ", ".join(["nan"] + values[1:])),
                                         "output_capacitance: a value is not finite"),
    "a current that is not a number": (listed("output_current", lambda values: ", ".join(["high"] + values[1:])),
                                       "output_current: could not convert"),
    "a current that does not switch": (listed("output_current", lambda values: ", ".join(["1"] * len(values))),
                                       "does not switch"),
    "the input edge of the other sense": (setting("input_edge", "rise"),
                                          "input_edge rise where a negative_unate timing group has a fall input"),
    "an output edge of the other transition": (setting("output_edge", "fall"),
                                               "output_edge fall in a rise_transition group"),
    "an edge that is neither": (setting("input_edge", "up"), "input_edge 'up' is neither rise nor fall"),
    "a supply unlike the other slew's": (setting("supply_voltage", "0.75"),
                                         "slew_2: supply_voltage 0.7 differs from slew_1's, 0.75"),
    "a ramp share unlike the other slew's": (setting("ramp_share", "0.6"),
                                             "slew_2: ramp_share 0.8 differs from slew_1's, 0.6"),
    "a slew of zero": (setting("input_slew", "0"), "input_slew 0 is not above zero"),
    "a negative ramp": (setting("input_ramp", "-25"), "input_ramp -25 is not above zero"),
    "a slew given twice": (setting("input_slew", "80"), "slew_2: input_slew 80 is given twice, also in slew_1"),
    "an attribute given twice": (lambda group, text: group.replace('output_edge : "rise";',
                                                                   'output_edge : "rise";\n output_edge : "rise";'),
                                 "output_edge is given 2 times"),
    "an attribute missing": (lambda group, text: re.sub(r'\s*input_ramp : "[^"]*";', "", group), "no input_ramp"),
    "a group with no name": (lambda group, text: group.replace("(slew_1)", "()"), "a kupole_driver group has no name"),
    "a name given twice": (lambda group, text: group.replace("(slew_1)", "(slew_2)"),
                           "kupole_driver slew_2 is named more than once"),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_refuses_a_garbled_driver_naming_file_cell_group_and_attribute(written, garble):
    change, says = GARBLES[garble]
    text = written.read_text()
    garble_first(written, lambda group: change(group, text))
    assert written.read_text() != text
    with pytest.raises(ecsm.EcsmError, match=re.escape(says)) as error:
        ecsm.read(written)
    assert f"{written}: {INVERTER} A rise_transition" in str(error.value)


def test_refuses_a_driver_in_a_timing_group_that_is_not_unate(written):
    text = written.read_text()
    start = text.index(f"cell ({INVERTER})")
    written.write_text(text[:start] + text[start:].replace("timing_sense : negative_unate;",
                                                           "timing_sense : non_unate;", 1))
    with pytest.raises(ecsm.EcsmError, match="a driver model in a non_unate timing group, which is not unate"):
        ecsm.read(written)


def test_refuses_a_driver_moved_to_the_other_edge(written):
    text = written.read_text()
    start = text.index(f"cell ({AND})")
    rise = text.index(f"{ecsm.DRIVER} (slew_1)", start)
    end = text.index("}", text.index(f"{ecsm.DRIVER} (slew_2)", rise)) + 1
    groups = text[rise:end]
    fall = text.index(f"{ecsm.SET} (", text.index("fall_transition (", end))
    moved = text[:rise] + text[end:fall] + groups + "\n" + text[fall:]
    written.write_text(moved)
    with pytest.raises(ecsm.EcsmError, match=f"{AND} A fall_transition {ecsm.DRIVER} slew_1: output_edge rise"):
        ecsm.read(written)


def test_opensta_and_yosys_read_the_drivers_with_no_line(written):
    assert playback_check.sta_read(written) == []


def test_a_driver_group_that_opensta_cannot_parse_is_printed(written):
    # OpenSTA 3.1 and Yosys print nothing for a user group or attribute that is not declared
    garble_first(written, lambda group: group.replace('output_edge : "rise";', 'output_edge : "rise;'))
    printed = playback_check.sta_read(written)
    assert any(line.startswith("OpenSTA printed") for line in printed)
    assert any(line.startswith("Yosys printed") for line in printed)


@pytest.mark.parametrize("old, new, says", [('  current_unit : "1mA";\n', "", "library: no current_unit"),
                                            ('current_unit : "1mA";', 'current_unit : "1 amp";',
                                             "library current_unit: unknown Liberty unit")])
def test_refuses_a_header_without_a_current_unit(written, old, new, says):
    text = written.read_text()
    assert text.count(old) == 1
    written.write_text(text.replace(old, new))
    with pytest.raises(ecsm.EcsmError, match=re.escape(says)) as error:
        ecsm.read(written)
    assert str(written) in str(error.value)


def test_a_missed_arc_loses_only_its_own_driver_groups(written):
    ecsm.remove_drivers(written, ["INVx8_ASAP7_75t_R/A-negative_unate-fall", "AND2x2_ASAP7_75t_R/A-positive_unate-when-B-rise"])
    library = ecsm.read(written)
    [inverter] = library.cells["INVx8_ASAP7_75t_R"]
    [gate] = library.cells["AND2x2_ASAP7_75t_R"]
    assert inverter.drivers["fall"] is None and inverter.drivers["rise"] is not None
    assert gate.drivers["rise"] is None
    assert inverter.sets["fall"].times.size


@pytest.mark.parametrize("item, says", [("INVx8_ASAP7_75t_R/A-positive_unate-rise", "no timing group"),
                                        ("NOCELLx1_ASAP7_75t_R/A-negative_unate-rise", "no cell")])
def test_removing_the_driver_of_an_arc_the_file_lacks_fails(written, item, says):
    with pytest.raises(ecsm.EcsmError, match=says):
        ecsm.remove_drivers(written, [item])
