"""The forced-output sweep: every held level runs, and C_o's fit against the output's small-signal
capacitance."""

import numpy as np
import pytest

from kupole.char import arcs, decks, forced
from kupole.char.characterise import Characteriser
from kupole.char.decks import FEMTO, PICO
from kupole.char.driver import output_capacitance

SWEPT = [f"{cell}_ASAP7_75t_{flavour}" for cell in ("BUFx4", "XOR2xp5", "MAJIxp5") for flavour in ("R", "L", "SL")]
# C_o at mid-swing against the mean small-signal capacitance of the two input states at mid-swing: close
# enough to tell a factor of 2 in either sense
AGREEMENT = 0.25


def own_levels(pool, kit, cell):
    function, header = kit.function(cell), kit.header(cell)
    leakage = pool.run([decks.leakage_sweep(kit, cell, function, header)])[0]
    return {tuple(sorted(state.items())): result["output"]
            for state, result in zip(decks.input_states(function), leakage)}


@pytest.mark.parametrize("cell", SWEPT)
def test_every_level_of_every_side_state_runs_at_the_fastest_slew(pool, kit, cell):
    function, header = kit.function(cell), kit.header(cell)
    levels = forced.level_grid(header.vdd)
    own = own_levels(pool, kit, cell)
    sweeps = []
    for table in arcs.tables(function):
        before = {**dict(table.side), table.pin: table.input_edge != "rise"}
        sweeps.append(forced.driver_sweep(kit, cell, function, header, table, own[tuple(sorted(before.items()))],
                                          [5 * PICO], levels))
    for sweep, runs in zip(sweeps, pool.run(sweeps)):
        assert len(runs) == len(levels), sweep.name
        for level, run in zip(levels, runs):
            assert run["samples"] <= forced.MOST_SAMPLES
            assert np.all(np.isfinite(run["current"])), (sweep.name, level)


def test_the_fitted_output_capacitance_agrees_with_the_small_signal_one(pool, kit):
    cell = "INVx8_ASAP7_75t_R"
    characteriser = Characteriser(pool, kit)
    model = characteriser.model(cell, [20], [0.36, 1.44, 5.76, 23.04, 92.16])
    characteriser.drivers(model)
    function, header = model.function, model.header
    middle = header.vdd / 2
    sweeps = [forced.capacitance_sweep(kit, cell, function, header, state, [middle])
              for state in decks.input_states(function)]
    measured = np.mean([runs[0]["capacitance"] for runs in pool.run(sweeps)])
    assert 0.5 * FEMTO < measured < 5 * FEMTO
    for edge in ("rise", "fall"):
        fitted = output_capacitance(model.groups[0].driver[edge].tables[0].capacitance, middle, header.vdd)
        assert abs(fitted / measured - 1) <= AGREEMENT, (edge, fitted, measured)


def test_a_stalled_run_is_run_again_at_four_fifths_of_its_step(pool, kit):
    cell = "NAND2x1p5_ASAP7_75t_SL"
    function, header = kit.function(cell), kit.header(cell)
    table = [table for table in arcs.tables(function) if table.name == "A-B1-fall"][0]
    before = {**dict(table.side), table.pin: table.input_edge != "rise"}
    sweep = forced.driver_sweep(kit, cell, function, header, table, own_levels(pool, kit, cell)[
        tuple(sorted(before.items()))], [10 * PICO], [-0.25 * header.vdd])
    [[run]] = pool.run([sweep])
    assert run["runs"] == 2 and run["samples"] <= forced.MOST_SAMPLES
