import json

import pytest

from kupole.char import arcs, decks
from kupole.char.decks import FEMTO, PICO
from kupole.spice import Cache, Pool, SpiceError, Sweep, cache_key

CELL = "INVx8_ASAP7_75t_R"


def arc_sweep(kit, points):
    function = kit.function(CELL)
    table = arcs.tables(function)[0]
    return decks.arc_sweep(kit, CELL, function, kit.header(CELL), table, points)


def test_unknown_parameter_names_deck_and_point(kit, pool):
    sweep = arc_sweep(kit, [{"slew": 20 * PICO, "cload": 5 * FEMTO}])
    sweep.points = [{"nosuch": 1.0}]
    with pytest.raises(SpiceError) as error:
        pool.run([sweep])
    assert "INVx8_ASAP7_75t_R A-none-rise" in str(error.value)
    assert "nosuch" in str(error.value)


def test_broken_deck_fails_to_load(kit, pool):
    sweep = arc_sweep(kit, [{"slew": 20 * PICO, "cload": 5 * FEMTO}])
    sweep.deck = sweep.deck.replace("xdut ", "xdut nosuchnode ")
    with pytest.raises(SpiceError):
        pool.run([sweep])


def test_corrupt_cache_entry_is_an_error(tmp_path):
    cache = Cache(tmp_path)
    cache.put("ab" * 32, {"delay": 1.0})
    assert cache.get("ab" * 32) == {"delay": 1.0}
    cache.path("ab" * 32).write_text("{not json")
    with pytest.raises(SpiceError, match="corrupt cache entry"):
        cache.get("ab" * 32)


def test_cache_key_follows_deck_point_and_models(kit):
    sweep = arc_sweep(kit, [{"slew": 20 * PICO, "cload": 5 * FEMTO}])
    point = sweep.points[0]
    key = cache_key(sweep, point, {"models": "a"}, "45")
    assert key == cache_key(sweep, dict(point), {"models": "a"}, "45")
    assert key != cache_key(sweep, {**point, "cload": 6 * FEMTO}, {"models": "a"}, "45")
    assert key != cache_key(sweep, point, {"models": "b"}, "45")
    assert key != cache_key(sweep, point, {"models": "a"}, "46")
    changed = Sweep(sweep.name, sweep.deck + "* changed\n", sweep.procedure, sweep.points, sweep.context)
    assert key != cache_key(changed, point, {"models": "a"}, "45")


def test_cached_point_is_not_run_again(kit, tmp_path):
    sweep = arc_sweep(kit, [{"slew": 20 * PICO, "cload": 5 * FEMTO}])
    with Pool([kit.osdi], [kit.models], workers=1, cache=tmp_path) as pool:
        first = pool.run([sweep])
        entries = list(tmp_path.rglob("*.json"))
        assert len(entries) == 1
        entries[0].write_text(json.dumps({**first[0][0], "delay": 1.0}))
        assert pool.run([sweep])[0][0]["delay"] == 1.0
