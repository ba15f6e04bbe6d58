import math

import pytest

from kupole import cli
from kupole.char import characterise, unseen
from kupole.char.characterise import read_index

CELL = "INVx8_ASAP7_75t_R"
OTHER = "NAND2x1p5_ASAP7_75t_R"
INDEX = {CELL: ([10.0, 20.0, 40.0], [1.0, 2.0, 4.0])}
# one point in the last slew interval, one in the last load interval, one in both, one in the first load
# interval, the others at random
GOOD = unseen.draw(INDEX)[CELL]
SOURCE = f"the draw of seed {unseen.SEED} from index.toml"


@pytest.fixture(scope="module")
def index():
    return read_index()


@pytest.fixture(scope="module")
def drawn(index):
    return unseen.draw(index)


def interval(axis, value):
    for number, (low, high) in enumerate(zip(axis, axis[1:])):
        share = (value - low) / (high - low)
        if unseen.MARGIN <= share <= 1 - unseen.MARGIN:
            return number
    return None


def test_same_seed_same_points(index, drawn):
    assert unseen.draw(index) == drawn
    assert unseen.draw(index, seed=unseen.SEED + 1) != drawn


def test_points_lie_inside_grid_cells(index, drawn):
    assert set(drawn) == set(index)
    for cell, points in drawn.items():
        slews, loads = index[cell]
        assert len(points) == unseen.PER_CELL
        where = [(interval(slews, slew), interval(loads, load)) for slew, load in points]
        assert all(None not in pair for pair in where), cell
        assert any(i == len(slews) - 2 for i, _ in where), cell
        assert any(j == len(loads) - 2 for _, j in where), cell
        assert any(j == 0 for _, j in where), cell


def test_write_then_read(tmp_path, index, drawn):
    path = unseen.write(drawn, path=tmp_path / "unseen.toml")
    assert unseen.read(path=path, index=index) == drawn


def test_committed_points_read(index):
    found = unseen.read()
    assert found
    assert all(len(points) >= unseen.PER_CELL for points in found.values())


def pair(slew, load):
    return f"[{slew!r}, {load!r}]"


def text(points, seed=f"seed = {unseen.SEED}", extra="", cell=CELL):
    rows = [pair(*point) if isinstance(point, tuple) else point for point in points]
    return f"{seed}\n\n[{cell}]\npoints = [{', '.join(rows)}]\n{extra}"


def shown(point):
    return f"{point[0]:g} ps and {point[1]:g} fF"


def read_text(tmp_path, content, cells=None, index=INDEX):
    path = tmp_path / "unseen.toml"
    path.write_text(content)
    return unseen.read(path=path, index=index, cells=cells)


def test_good_file_reads(tmp_path):
    where = [(interval(INDEX[CELL][0], slew), interval(INDEX[CELL][1], load)) for slew, load in GOOD[:4]]
    assert where[:3] == [(1, 0), (0, 1), (1, 1)] and where[3][1] == 0
    assert read_text(tmp_path, text(GOOD)) == {CELL: GOOD}


def test_missing_file(tmp_path):
    with pytest.raises(unseen.UnseenError, match="missing"):
        unseen.read(path=tmp_path / "absent.toml", index=INDEX)


def test_cell_that_the_file_lacks(tmp_path):
    with pytest.raises(unseen.UnseenError, match=rf"no \[{OTHER}\]; make unseen"):
        read_text(tmp_path, text(GOOD), cells=[OTHER])


# the second point moved to a margin's edge of the first interval, in each axis and at either end
EDGES = [(axis, share) for axis in (0, 1) for share in (unseen.MARGIN, 1 - unseen.MARGIN)]


def moved(axis, share):
    low, high = INDEX[CELL][axis][:2]
    value = low + share * (high - low)
    slew, load = GOOD[1]
    point = (value, load) if axis == 0 else (slew, value)
    return GOOD[:1] + [point] + GOOD[2:]


@pytest.mark.parametrize("axis, share", EDGES)
def test_just_inside_the_margin_a_point_is_refused_only_as_not_drawn(tmp_path, axis, share):
    points = moved(axis, share + (1e-6 if share < 0.5 else -1e-6))
    with pytest.raises(unseen.UnseenError, match=rf"\[{CELL}\] point 2 is .* where {SOURCE} has"):
        read_text(tmp_path, text(points))


@pytest.mark.parametrize("axis, share", EDGES)
def test_just_past_the_margin(tmp_path, axis, share):
    with pytest.raises(unseen.UnseenError, match="middle of a grid cell"):
        read_text(tmp_path, text(moved(axis, share + (-1e-6 if share < 0.5 else 1e-6))))


@pytest.mark.parametrize("content, says", [
    (text(GOOD, seed=""), "no whole-number seed"),
    (text(GOOD, seed='seed = "1"'), "no whole-number seed"),
    (text(GOOD, seed="seed = true"), "no whole-number seed"),
    (text(GOOD, seed="seed = 1"), f"seed 1 is not the project's seed {unseen.SEED}; make unseen"),
    (text(GOOD, seed=f"seed = {unseen.SEED + 1}"), "is not the project's seed"),
    (text([(20.0, 1.5)] + GOOD[1:]), "middle of a grid cell"),
    (text(GOOD[:1] + [(15.0, 2.0)] + GOOD[2:]), "middle of a grid cell"),
    (text(GOOD[:-1]), "fewer than"),
    (text([(15.0, load) if slew > 20 else (slew, load) for slew, load in GOOD]), "last slew interval"),
    (text([(slew, 1.5) if load > 2 else (slew, load) for slew, load in GOOD]), "last load interval"),
    (text([(slew, 3.0) if load < 2 else (slew, load) for slew, load in GOOD]), "first load interval"),
    (text(GOOD, extra="weights = [1]\n"), "points and nothing else"),
    (text(GOOD).replace("points =", "point ="), "points and nothing else"),
    (text(GOOD) + "\n" + text(GOOD, seed="", cell=OTHER), rf"\[{OTHER}\] has no index"),
])
def test_refuses_a_bad_file(tmp_path, content, says):
    with pytest.raises(unseen.UnseenError, match=says):
        read_text(tmp_path, content)


@pytest.mark.parametrize("point", ["[15.0]", "[15.0, 1.5, 1.6]", '["15", 1.5]', "[true, 1.5]",
                                   "[nan, 1.5]", "[15.0, inf]", "15.0"])
def test_refuses_a_point_that_is_not_a_pair_of_numbers(tmp_path, point):
    with pytest.raises(unseen.UnseenError, match="is not a slew and a load"):
        read_text(tmp_path, text(GOOD[:1] + [point] + GOOD[1:]))


def test_committed_points_are_the_generator_s(index, drawn):
    assert unseen.read() == drawn


def last_digit_up(value):
    return float(f"{value + 10 ** (math.floor(math.log10(abs(value))) - unseen.DIGITS + 1):.{unseen.DIGITS}g}")


@pytest.mark.parametrize("points, number", [
    (GOOD[:3] + [GOOD[4]] + GOOD[4:], 4),
    (GOOD[:3] + [GOOD[4]] + GOOD[4:6] + [GOOD[4]] + GOOD[7:], 4),
    (GOOD[:6] + [GOOD[0]] + GOOD[7:], 7),
    (GOOD[:5] + [(last_digit_up(GOOD[5][0]), GOOD[5][1])] + GOOD[6:], 6),
    (GOOD[:5] + [(GOOD[5][0], last_digit_up(GOOD[5][1]))] + GOOD[6:], 6),
])
def test_a_point_that_differs_from_the_draw_fails_naming_the_first(tmp_path, points, number):
    expected = f"[{CELL}] point {number} is {shown(points[number - 1])} where {SOURCE} has " \
               f"{shown(GOOD[number - 1])}; make unseen draws the points again"
    with pytest.raises(unseen.UnseenError) as error:
        read_text(tmp_path, text(points))
    assert expected in str(error.value)


def test_a_point_beyond_the_draw_fails(tmp_path):
    with pytest.raises(unseen.UnseenError, match=rf"point 10 is {shown(GOOD[3])} where {SOURCE} has none"):
        read_text(tmp_path, text(GOOD + [GOOD[3]]))


TWO = {**INDEX, OTHER: ([5.0, 10.0, 20.0], [0.36, 0.72, 1.44])}


def test_a_cell_of_the_index_that_the_file_lacks_fails(tmp_path):
    drawn = unseen.draw(TWO)
    with pytest.raises(unseen.UnseenError, match=rf"no \[{OTHER}\], which {SOURCE} holds; make unseen"):
        read_text(tmp_path, text(drawn[CELL]), index=TWO)


def test_each_cell_is_drawn_in_one_generator_with_the_others(tmp_path):
    drawn = unseen.draw(TWO)
    assert read_text(tmp_path, text(drawn[CELL]) + "\n" + text(drawn[OTHER], seed="", cell=OTHER), index=TWO) == drawn
    alone = unseen.draw({OTHER: TWO[OTHER]})[OTHER]
    with pytest.raises(unseen.UnseenError, match=rf"\[{OTHER}\] point 1 is {shown(alone[0])}"):
        read_text(tmp_path, text(drawn[CELL]) + "\n" + text(alone, seed="", cell=OTHER), index=TWO)


def written(point):
    return f"[{point[0]:g}, {point[1]:g}]"


def committed_copy(tmp_path, old, new):
    committed = unseen.UNSEEN_FILE.read_text()
    assert committed.count(old) == 1
    path = tmp_path / "unseen.toml"
    path.write_text(committed.replace(old, new))
    return path


def test_a_committed_point_replaced_by_a_copy_of_another_fails(tmp_path, index, drawn):
    first, second = drawn[CELL][:2]
    path = committed_copy(tmp_path, f"points = [{written(first)}, {written(second)}",
                          f"points = [{written(second)}, {written(second)}")
    with pytest.raises(unseen.UnseenError) as error:
        unseen.read(path=path, index=index)
    assert f"[{CELL}] point 1 is {shown(second)} where {SOURCE} has {shown(first)}" in str(error.value)


def test_the_committed_file_with_another_seed_fails(tmp_path, index):
    path = committed_copy(tmp_path, f"seed = {unseen.SEED}\n", "seed = 1\n")
    with pytest.raises(unseen.UnseenError, match="seed 1 is not the project's seed"):
        unseen.read(path=path, index=index)


@pytest.fixture
def command(tmp_path, monkeypatch):
    """The unseen command on an index of two cells and the unseen file drawn from it, both in tmp_path."""
    index, points = tmp_path / "index.toml", tmp_path / "unseen.toml"
    characterise.write_index(TWO, index)
    unseen.write(unseen.draw(TWO), points)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(characterise, "INDEX_FILE", index)
    monkeypatch.setattr(unseen, "UNSEEN_FILE", points)
    return index, points


def test_the_command_draws_the_points_of_the_index(command, capsys):
    index, points = command
    points.write_text("seed = 1\n")
    assert cli.main(["unseen"]) == 0
    assert capsys.readouterr().out == "kupole unseen: wrote unseen.toml\n"
    assert unseen.read(path=points, index=read_index(index)) == unseen.draw(TWO)


@pytest.mark.parametrize("old, new, says", [
    (None, "", "holds no cell"),
    (None, "# written by kupole char --refine (make library)\n", "holds no cell"),
    ("[NAND2x1p5_ASAP7_75t_R]", "[nokit]", "nokit is not an ASAP7 7.5-track cell name"),
    ("[NAND2x1p5_ASAP7_75t_R]", "[INVx7_ASAP7_75t_R]", "INVx7_ASAP7_75t_R is not in"),
    ("slew_ps = [10, 20, 40]", "slew_ps = [10, 20, 1e+09]", "[INVx8_ASAP7_75t_R] slew_ps holds 1000000000.0, "
                                                            "not a value from 1 to 2000 ps"),
    ("load_ff = [1, 2, 4]", "load_ff = [0.00036, 0.00072, 0.00144, 0.00288, 0.00576, 0.01152, 0.02304]",
     "[INVx8_ASAP7_75t_R] load_ff holds 0.00036, not a value from 0.01 to 10000 fF"),
])
def test_the_command_refuses_an_index_and_keeps_the_unseen_file(command, capsys, old, new, says):
    index, points = command
    kept = points.read_text()
    before = points.stat().st_mtime_ns
    written = index.read_text()
    assert old is None or written.count(old) == 1
    index.write_text(new if old is None else written.replace(old, new))
    assert cli.main(["unseen"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"kupole: {index}") and says in lines[0], lines
    assert points.read_text() == kept and points.stat().st_mtime_ns == before
