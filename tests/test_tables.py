import pytest

from kupole.char.characterise import bilinear, within

SLEWS = [5.0, 10.0, 40.0]
LOADS = [1.0, 3.0, 10.0]
# 1 + 2 s + 3 l + 0.5 s l, with 9 added on the last corner
VALUES = [
    [16.5, 27.5, 66.0],
    [29.0, 45.0, 101.0],
    [104.0, 150.0, 320.0],
]


def test_first_interval():
    u = (6.0 - 5.0) / (10.0 - 5.0)
    v = (2.0 - 1.0) / (3.0 - 1.0)
    expected = (1 - u) * (1 - v) * 16.5 + u * (1 - v) * 29.0 + (1 - u) * v * 27.5 + u * v * 45.0
    assert expected == pytest.approx(25.0)
    assert bilinear(SLEWS, LOADS, VALUES, 6.0, 2.0) == pytest.approx(expected)


def test_last_interval():
    u = (25.0 - 10.0) / (40.0 - 10.0)
    v = (8.0 - 3.0) / (10.0 - 3.0)
    expected = (1 - u) * (1 - v) * 45.0 + u * (1 - v) * 150.0 + (1 - u) * v * 101.0 + u * v * 320.0
    assert bilinear(SLEWS, LOADS, VALUES, 25.0, 8.0) == pytest.approx(expected)


def test_grid_nodes():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[i][j])


def test_beyond_last_index():
    u = (50.0 - 10.0) / (40.0 - 10.0)
    v = (12.0 - 3.0) / (10.0 - 3.0)
    expected = (1 - u) * (1 - v) * 45.0 + u * (1 - v) * 150.0 + (1 - u) * v * 101.0 + u * v * 320.0
    assert bilinear(SLEWS, LOADS, VALUES, 50.0, 12.0) == pytest.approx(expected)


@pytest.mark.parametrize("slews, loads", [
    ([5.0, 5.0, 40.0], LOADS),
    (SLEWS, [1.0, 10.0, 3.0]),
])
def test_axis_not_increasing(slews, loads):
    with pytest.raises(ValueError):
        bilinear(slews, loads, VALUES, 6.0, 2.0)


def test_values_shape_differs():
    with pytest.raises(ValueError):
        bilinear(SLEWS, LOADS, VALUES[:2], 6.0, 2.0)


def test_within_share_bound():
    assert within(100e-12, 102.49e-12)
    assert within(100e-12, 97.51e-12)
    assert not within(100e-12, 102.51e-12)
    assert not within(100e-12, 97.49e-12)


def test_within_floor_bound():
    assert within(10e-12, 10.99e-12)
    assert within(10e-12, 9.01e-12)
    assert not within(10e-12, 11.01e-12)
    assert not within(10e-12, 8.99e-12)
