import numpy as np
import pytest

from kupole.char import unseen
from kupole.char.characterise import read_index

INDEX = {"C": ([10.0, 20.0, 40.0], [1.0, 2.0, 4.0])}
# one point in both last intervals, the others in the first grid cell
GOOD = [(30.0, 3.0)] + [(float(slew), 1.5) for slew in np.linspace(13.0, 17.0, unseen.PER_CELL - 1)]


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


def test_write_then_read(tmp_path, index, drawn):
    path = unseen.write(drawn, path=tmp_path / "unseen.toml")
    assert unseen.read(path=path, index=index) == drawn


def test_committed_points_read(index):
    found = unseen.read()
    assert found
    assert all(len(points) >= unseen.PER_CELL for points in found.values())


def pair(slew, load):
    return f"[{slew!r}, {load!r}]"


def text(points, seed="seed = 1", extra=""):
    rows = [pair(*point) if isinstance(point, tuple) else point for point in points]
    return f"{seed}\n\n[C]\npoints = [{', '.join(rows)}]\n{extra}"


def read_text(tmp_path, content, cells=None):
    path = tmp_path / "unseen.toml"
    path.write_text(content)
    return unseen.read(path=path, index=INDEX, cells=cells)


def test_good_file_reads(tmp_path):
    assert read_text(tmp_path, text(GOOD)) == {"C": GOOD}


def test_missing_file(tmp_path):
    with pytest.raises(unseen.UnseenError, match="missing"):
        unseen.read(path=tmp_path / "absent.toml", index=INDEX)


def test_cell_that_the_file_lacks(tmp_path):
    with pytest.raises(unseen.UnseenError, match=r"no \[D\]"):
        read_text(tmp_path, text(GOOD), cells=["D"])


# the second point moved to a margin's edge of the first interval, in each axis and at either end
EDGES = [(axis, share) for axis in (0, 1) for share in (unseen.MARGIN, 1 - unseen.MARGIN)]


def moved(axis, share):
    low, high = INDEX["C"][axis][:2]
    value = low + share * (high - low)
    slew, load = GOOD[1]
    point = (value, load) if axis == 0 else (slew, value)
    return GOOD[:1] + [point] + GOOD[2:]


@pytest.mark.parametrize("axis, share", EDGES)
def test_just_inside_the_margin(tmp_path, axis, share):
    points = moved(axis, share + (1e-6 if share < 0.5 else -1e-6))
    assert read_text(tmp_path, text(points)) == {"C": points}


@pytest.mark.parametrize("axis, share", EDGES)
def test_just_past_the_margin(tmp_path, axis, share):
    with pytest.raises(unseen.UnseenError, match="middle of a grid cell"):
        read_text(tmp_path, text(moved(axis, share + (-1e-6 if share < 0.5 else 1e-6))))


@pytest.mark.parametrize("content, says", [
    (text(GOOD, seed=""), "seed"),
    (text(GOOD, seed='seed = "1"'), "seed"),
    (text([(20.0, 1.5)] + GOOD[1:]), "middle of a grid cell"),
    (text(GOOD[:1] + [(15.0, 2.0)] + GOOD[2:]), "middle of a grid cell"),
    (text(GOOD[:-1]), "fewer than"),
    (text([(15.0, 3.0)] + GOOD[1:]), "last slew interval"),
    (text([(30.0, 1.5)] + GOOD[1:]), "last load interval"),
    (text(GOOD, extra="weights = [1]\n"), "points and nothing else"),
    (text(GOOD).replace("points =", "point ="), "points and nothing else"),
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
