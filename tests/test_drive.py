import pytest

from kupole.char import drive
from kupole.char.drive import Driven

NETS = [Driven("one", 47.8868, 0.94717), Driven("two", 5.78868, 0.184542), Driven("three", 11.2, 0.5)]


@pytest.mark.parametrize("loads, reached", [
    ([5.76, 11.52, 23.04], [0.184, 0.36, 5.76, 11.52, 23.04, 47.9]),
    ([0.36, 11.52, 47.8868], [0.184, 0.36, 11.52, 47.8868]),
    ([0.18, 11.52, 50], [0.18, 11.52, 50]),
    ([0.36, 0.72, 48], [0.184, 0.36, 0.72, 48]),
])
def test_the_axis_reaches_the_near_end_and_the_total(loads, reached):
    assert drive.reach(loads, NETS) == reached
    assert drive.uncovered("INVx8_ASAP7_75t_R", reached, NETS) is None


def test_nets_that_the_axis_holds_leave_only_the_lowest_load_to_add():
    assert drive.reach([1.44, 5.76], [Driven("light", 2.0, 0.9)]) == [0.36, 1.44, 5.76]
    assert drive.reach([1.44, 5.76], []) == [0.36, 1.44, 5.76]


@pytest.mark.parametrize("value, down, rounded", [
    (0.184542, True, 0.184), (0.230678, True, 0.23), (47.8868, False, 47.9), (324.151, False, 325),
    (0.5, True, 0.5), (46.0, False, 46.0), (1.0001, False, 1.01), (999.1, False, 1000),
])
def test_an_added_end_is_rounded_outward(value, down, rounded):
    assert drive._outward(value, down) == rounded


@pytest.mark.parametrize("loads, says", [
    ([0.184, 0.36, 47.88], "ends at 47.88 fF, below the 47.8868 fF total of one"),
    ([0.185, 0.36, 47.9], "starts at 0.185 fF, above the 0.184542 fF near end of two"),
    ([0.37, 47.9], "starts at 0.37 fF, above 0.36 fF"),
])
def test_an_axis_just_short_of_an_end_is_named(loads, says):
    assert drive.uncovered("INVx8_ASAP7_75t_R", loads, NETS) == f"INVx8_ASAP7_75t_R: the load axis {says}"


def test_the_committed_matrix_reads_and_names_every_cell_of_the_specification():
    matrix = drive.read()
    assert set(matrix) == {"INVx8", "BUFx4", "NAND2x1p5", "AOI22xp5", "XOR2xp5", "MAJIxp5"}
    assert max(net.total_ff for net in matrix["NAND2x1p5"]) == pytest.approx(47.8868)
    assert drive.driven("XOR2xp5_ASAP7_75t_SL", matrix) == matrix["XOR2xp5"]


@pytest.mark.parametrize("text, says", [
    ("", "holds no cell"),
    ("[INVx8]\nnets = []\n", "must hold largest_total_ff"),
    ("[INVx8]\nlargest_total_ff = 1\nsmallest_near_end_ff = 1\nnets = []\n", "not a list of one net"),
    ('[INVx8]\nlargest_total_ff = 1\nsmallest_near_end_ff = 2\nnets = [{name = "a", total_ff = 1, '
     'near_end_ff = 2}]\n', "near end of 2 fF, above its total of 1 fF"),
    ('[INVx8]\nlargest_total_ff = 1\nsmallest_near_end_ff = 0.5\nnets = [{name = "a", total_ff = 1, '
     'near_end_ff = 0.5, kind = "rc"}]\n', "must hold name, total_ff and near_end_ff"),
    ('[INVx8]\nlargest_total_ff = 1\nsmallest_near_end_ff = 0.5\nnets = [{name = "a", total_ff = true, '
     'near_end_ff = 0.5}]\n', "not a capacitance above zero"),
    ('[INVx8]\nlargest_total_ff = 1\nsmallest_near_end_ff = 0.4\nnets = [{name = "a", total_ff = 1, '
     'near_end_ff = 0.5}]\n', "is not the smallest near end"),
])
def test_a_garbled_matrix_fails_naming_its_file(tmp_path, text, says):
    path = tmp_path / "drive.toml"
    path.write_text(text)
    with pytest.raises(drive.DriveError, match=says) as raised:
        drive.read(path)
    assert str(path) in str(raised.value)


def test_a_name_that_is_no_kit_cell_fails():
    with pytest.raises(drive.DriveError, match="not an ASAP7"):
        drive.driven("nokit_inverter", drive.read())
