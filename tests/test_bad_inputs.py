import json
import re
import shutil
import tomllib

import pytest
from test_ecsm import build as ecsm_models
from test_report import ecsm_check, item, library

from kupole import bench, cli, spice
from kupole import report as library_report
from kupole.char import characterise as char
from kupole.char import drive, ecsm, liberty
from kupole.char.playback import PlaybackError
from kupole.check import ecsm as playback_check
from kupole.kit import Kit, KitError
from kupole.nets import cases
from kupole.nets.net import NetError
from kupole.report import ReportError, write_ecsm_report, write_report
from kupole.spice import SpiceError
from kupole.tline import study

INDEX = """[INVx8_ASAP7_75t_R]
slew_ps = [5, 10, 20]
load_ff = [0.36, 3.06, 5.76]

[NAND2x1p5_ASAP7_75t_R]
slew_ps = [5, 10, 20]
load_ff = [0.36, 0.72, 1.44]
"""
LIMITS = 'kind = "models"\nkit = "asap7"\n'
CELLS = '["INVx8_ASAP7_75t_R", "NAND2x1p5_ASAP7_75t_R"]'
CORNER = '[[corner]]\nname = "tt"\n'
DRIVE = """[INVx8]
largest_total_ff = 5.5
smallest_near_end_ff = 0.4
nets = [{name = "short", total_ff = 5.5, near_end_ff = 0.4}]

[NAND2x1p5]
largest_total_ff = 1.2
smallest_near_end_ff = 0.5
nets = [{name = "shorter", total_ff = 1.2, near_end_ff = 0.5}]
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A configuration with its corner, its limits file and an index in a folder of their own; nothing
    is built."""
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(f'include = "limits.toml"\n\n[library]\ncells = {CELLS}\n\n{CORNER}')
    (tmp_path / "index.toml").write_text(INDEX)
    (tmp_path / "drive.toml").write_text(DRIVE)
    monkeypatch.setattr(drive, "DRIVE_FILE", tmp_path / "drive.toml")
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    monkeypatch.setattr(cli, "BUILD", tmp_path / "build")
    monkeypatch.setattr(ecsm, "BUILD", tmp_path / "build")
    monkeypatch.setattr(char, "INDEX_FILE", tmp_path / "index.toml")
    return tmp_path


def run(argv, capsys):
    """(exit status, stderr lines) of the command line; its printed output is kept in run.out."""
    status = cli.main(argv)
    captured = capsys.readouterr()
    run.out = captured.out
    return status, captured.err.splitlines()


def one_line(status, lines, *names):
    assert status != 0
    assert len(lines) == 1 and lines[0].startswith("kupole: "), lines
    for name in names:
        assert str(name) in lines[0], lines[0]


@pytest.mark.parametrize("old, new, key, says", [
    ("slew_ps = [5, 10, 20]", "slew_ps = [5, 20, 10]", "slew_ps", "does not increase from 20 to 10"),
    ("load_ff = [0.36, 3.06, 5.76]", "load_ff = [-0.05, 3.06, 5.76]", "load_ff", "not a value from 0.01 to 10000 fF"),
    ("load_ff = [0.36, 3.06, 5.76]", "load_ff = [0.00999, 3.06, 5.76]", "load_ff", "not a value from 0.01"),
    ("load_ff = [0.36, 3.06, 5.76]", "load_ff = [0.36, 3.06, 10001]", "load_ff", "not a value from 0.01"),
    ("load_ff = [0.36, 3.06, 5.76]", "load_ff = [0.36, 3.06, inf]", "load_ff", "not a value from 0.01"),
    ("slew_ps = [5, 10, 20]", "slew_ps = [5, 10, 1e9]", "slew_ps", "not a value from 1 to 2000 ps"),
    ("slew_ps = [5, 10, 20]", "slew_ps = [0.999, 10, 20]", "slew_ps", "not a value from 1 to 2000 ps"),
    ("slew_ps = [5, 10, 20]", "slew_ps = [5, 10, 2001]", "slew_ps", "not a value from 1 to 2000 ps"),
    ("slew_ps = [5, 10, 20]", "slew_ps = [5, 10, nan]", "slew_ps", "not a value from 1 to 2000 ps"),
    ("slew_ps = [5, 10, 20]", f"slew_ps = {list(range(5, 19))}", "slew_ps", "at most 13"),
    ("slew_ps = [5, 10, 20]", "slew_ps = [5]", "slew_ps", "at least two values"),
    ("slew_ps = [5, 10, 20]", "slew_ps = [1, 2000]", "slew_ps", None),
    ("load_ff = [0.36, 3.06, 5.76]", "load_ff = [0.01, 10000]", "load_ff", None),
    ("slew_ps = [5, 10, 20]", f"slew_ps = {list(range(5, 18))}", "slew_ps", None),
    ("load_ff = [0.36, 0.72, 1.44]", "", "load_ff", "is missing"),
    ("slew_ps = [5, 10, 20]", 'slew_ps = ["5", "10"]', "slew_ps", "not a number"),
    ("slew_ps = [5, 10, 20]", "slew_ps = [5, 10, 20]\nslew = 3", "slew", "unknown key"),
])
def test_a_bad_index_fails_naming_its_file_and_key(project, capsys, old, new, key, says):
    index = project / "index.toml"
    index.write_text(INDEX.replace(old, new, 1))
    if says is None:
        assert char.read_index(index)["INVx8_ASAP7_75t_R"]
        return
    status, lines = run(["char", "--config", str(project / "config.toml"), "--cells", "INVx8_ASAP7_75t_R"],
                        capsys)
    one_line(status, lines, index, key, says)
    assert not (project / "build").exists()


def test_an_index_that_is_not_toml_fails_naming_its_file(project, capsys):
    (project / "index.toml").write_text("[INVx8_ASAP7_75t_R\n")
    status, lines = run(["char", "--config", str(project / "config.toml")], capsys)
    one_line(status, lines, project / "index.toml")


@pytest.mark.parametrize("name", ["config.toml", "limits.toml"])
def test_a_configuration_that_is_not_toml_fails_naming_its_file(project, capsys, name):
    (project / name).write_text((project / name).read_text() + "\ncells = [\n")
    status, lines = run(["char", "--config", str(project / "config.toml")], capsys)
    one_line(status, lines, project / name)


def test_a_kit_root_without_its_models_fails_naming_the_file(tmp_path, monkeypatch):
    (tmp_path / "asap7").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=r"asap7 is not installed whole: .*7nm_TT\.pm is missing"):
        Kit()


def test_a_kit_root_without_its_models_is_one_line(project, capsys, tmp_path, monkeypatch):
    empty = tmp_path / "pdk"
    (empty / "asap7").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(empty))
    status, lines = run(["char", "--config", str(project / "config.toml")], capsys)
    one_line(status, lines, "PDK_ROOT", empty)


@pytest.mark.parametrize("cells, says", [
    ('"INVx8_ASAP7_75t_R"', "must be a list of cell names"),
    ("[]", "is empty"),
    ('["INVx8_ASAP7_75t_R", 3]', "must be a list of cell names"),
    ('["INVx8_ASAP7_75t_R", "NAND2x1p5_ASAP7_75t_R", "INVx8_ASAP7_75t_R"]',
     "[library] cells names INVx8_ASAP7_75t_R more than once"),
])
def test_cells_that_are_not_a_list_of_names_fail(project, capsys, cells, says):
    config = project / "config.toml"
    config.write_text(config.read_text().replace(CELLS, cells))
    status, lines = run(["char", "--config", str(config)], capsys)
    one_line(status, lines, config, says)


@pytest.mark.parametrize("command", [["char"], ["check", "ecsm"]])
@pytest.mark.parametrize("cells, says", [
    (["INVx8_ASAP7_75t_R", "INVx8_ASAP7_75t_R"], "--cells names INVx8_ASAP7_75t_R more than once"),
    (["NAND2x1p5_ASAP7_75t_R", "INVx8_ASAP7_75t_R", "NAND2x1p5_ASAP7_75t_R"],
     "--cells names NAND2x1p5_ASAP7_75t_R more than once"),
    ([], "--cells names no cell"),
])
def test_cells_named_twice_or_none_fail_before_any_run(ecsm_project, capsys, monkeypatch, command, cells, says):
    monkeypatch.setattr(spice, "Pool", no_run)
    status, lines = run([*command, "--config", str(ecsm_project / "config.toml"), "--cells", *cells], capsys)
    assert status == 2
    one_line(status, lines, says)
    assert not (ecsm_project / "build").exists()


@pytest.mark.parametrize("command", [["char"], ["check", "ecsm"]])
def test_a_configuration_naming_a_cell_twice_fails(ecsm_project, capsys, monkeypatch, command):
    monkeypatch.setattr(spice, "Pool", no_run)
    config = ecsm_project / "config.toml"
    config.write_text(config.read_text().replace(CELLS, '["NAND2x1p5_ASAP7_75t_R", "NAND2x1p5_ASAP7_75t_R"]'))
    status, lines = run([*command, "--config", str(config)], capsys)
    assert status == 2
    one_line(status, lines, config, "[library] cells names NAND2x1p5_ASAP7_75t_R more than once")


def test_an_unknown_cell_fails_before_any_run(project, capsys):
    index = project / "index.toml"
    index.write_text(INDEX + "\n[NOCELLx1_ASAP7_75t_R]\nslew_ps = [5, 10]\nload_ff = [1, 2]\n")
    status, lines = run(["char", "--config", str(project / "config.toml"), "--cells", "INVx8_ASAP7_75t_R",
                         "NOCELLx1_ASAP7_75t_R"], capsys)
    one_line(status, lines, "NOCELLx1_ASAP7_75t_R", "asap7sc7p5t_28_R.sp")
    assert "make library" not in lines[0]
    assert not (project / "build").exists()


def test_a_cell_without_an_index_entry_fails_naming_the_index(project, capsys):
    status, lines = run(["char", "--config", str(project / "config.toml"), "--cells", "BUFx4_ASAP7_75t_R"],
                        capsys)
    one_line(status, lines, "BUFx4_ASAP7_75t_R", project / "index.toml", "--refine")


@pytest.mark.parametrize("where", ["config.toml", "limits.toml"])
def test_a_kit_that_is_not_on_this_machine_fails(project, capsys, where):
    path = project / where
    if where == "config.toml":
        path.write_text('kit = "nokit"\n' + path.read_text())
    else:
        path.write_text(path.read_text().replace('kit = "asap7"', 'kit = "nokit"'))
    status, lines = run(["char", "--config", str(project / "config.toml")], capsys)
    one_line(status, lines, path, "nokit")


def test_a_kit_on_the_command_line_that_differs_from_the_configuration_fails(project, capsys, monkeypatch):
    monkeypatch.setattr("kupole.kit.KITS", ("asap7", "other"))
    status, lines = run(["char", "--config", str(project / "config.toml"), "--kit", "other"], capsys)
    one_line(status, lines, "kits named differ", "--kit")


class Stand:
    """Stands in for the pool and the characteriser: NAND2x1p5 fails as `failure`, INVx8 gives a model."""

    failure = SpiceError("NAND2x1p5_ASAP7_75t_R: ngspice stopped")
    transients = 0
    points = 0
    forced = 0
    clock = 1.8e9
    spent = 0.0
    misses = []
    methods = {}

    def __init__(self, *args, **keywords):
        pass

    def step_errors(self, cell, slews, loads):
        return {}

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False

    def model(self, cell, slews, loads):
        Stand.clock += self.spent
        found = {"dynamic gmin after newton": 40, "true gmin": 2}
        Stand.methods = {**Stand.methods, **{label: Stand.methods.get(label, 0) + count
                                             for label, count in found.items()}}
        if cell.startswith("NAND2"):
            raise self.failure
        return cell

    def refine(self, cell, nets=()):
        return [5, 10], [0.36, 0.72], self.misses


@pytest.fixture
def stand_in(project, monkeypatch):
    written = {}

    def write(path, name, models, generator):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(models))
        written[path] = models

    monkeypatch.setattr(spice, "Pool", Stand)
    monkeypatch.setattr(Stand, "methods", {"source stepping": 3})
    monkeypatch.setattr(char, "Characteriser", Stand)
    monkeypatch.setattr(liberty, "write", write)
    monkeypatch.setattr(ecsm, "write", write)
    return written


def test_a_failed_run_leaves_no_stale_library(project, capsys, stand_in):
    library = cli.library_path("tt", "R")
    waveforms = ecsm.path_of("tt", "R")
    library.parent.mkdir(parents=True)
    for path in (library, waveforms):
        path.write_text("from an earlier run")
    status, _ = run(["char", "--config", str(project / "config.toml"), "--cells", "NAND2x1p5_ASAP7_75t_R"],
                    capsys)
    assert status == 1
    assert not library.exists() and not waveforms.exists()
    summary = json.loads((project / "build" / "lib" / "summary.json").read_text())
    assert summary["libraries"] == []
    assert "ngspice stopped" in summary["cells"]["NAND2x1p5_ASAP7_75t_R"]["error"]


@pytest.mark.parametrize("failure", [SpiceError("ngspice stopped"), KitError("no shipped Liberty")])
def test_a_cell_that_fails_is_left_out_and_the_others_are_written(project, capsys, stand_in, monkeypatch,
                                                                 failure):
    monkeypatch.setattr(Stand, "failure", failure)
    status, _ = run(["char", "--config", str(project / "config.toml")], capsys)
    assert status == 1
    assert {path.name: models for path, models in stand_in.items()} == {
        "kupole_R_tt.lib": ["INVx8_ASAP7_75t_R"], "kupole_R_tt.ecsm.lib": ["INVx8_ASAP7_75t_R"]}
    assert f"NAND2x1p5_ASAP7_75t_R: left out, {failure}" in run.out


def test_a_run_that_writes_every_cell_exits_zero(project, capsys, stand_in):
    status, _ = run(["char", "--config", str(project / "config.toml"), "--cells", "INVx8_ASAP7_75t_R"], capsys)
    assert status == 0
    assert {path.name: models for path, models in stand_in.items()} == {
        "kupole_R_tt.lib": ["INVx8_ASAP7_75t_R"], "kupole_R_tt.ecsm.lib": ["INVx8_ASAP7_75t_R"]}


def test_a_broken_pool_stops_the_run_instead_of_leaving_out_every_cell(project, capsys, stand_in, monkeypatch):
    monkeypatch.setattr(Stand, "failure", spice.PoolBroken("ngspice workers ended abruptly: worker 7 killed"))
    status, lines = run(["char", "--config", str(project / "config.toml")], capsys)
    one_line(status, lines, "worker 7 killed")
    assert "left out" not in run.out
    assert not (project / "build" / "lib" / "summary.json").exists()


def test_ctrl_c_before_any_pool_is_one_line(project, capsys, monkeypatch):
    def interrupt(path):
        raise KeyboardInterrupt

    monkeypatch.setattr(cli, "read_config", interrupt)
    status, lines = run(["char", "--config", str(project / "config.toml")], capsys)
    assert status == 130 and lines == ["kupole: interrupted"]


@pytest.fixture
def ecsm_project(project):
    (project / "signoff").mkdir()
    (project / "signoff" / "kupole.toml").write_text((project / "config.toml").read_text())
    return project


def test_ecsm_check_of_a_cell_the_configuration_lacks(ecsm_project, capsys):
    status, lines = run(["check", "ecsm", "--config", str(ecsm_project / "config.toml"),
                         "--cells", "XOR2xp5_ASAP7_75t_L"], capsys)
    one_line(status, lines, "does not list XOR2xp5_ASAP7_75t_L")


def test_ecsm_check_without_its_file_fails_before_any_run(ecsm_project, capsys, monkeypatch):
    monkeypatch.setattr(spice, "Pool", None)
    status, lines = run(["check", "ecsm", "--config", str(ecsm_project / "config.toml")], capsys)
    one_line(status, lines, "missing ECSM file", ecsm_project / "build" / "lib" / "tt" / "kupole_R_tt.ecsm.lib")


def test_ecsm_check_without_the_library_configuration(project, capsys):
    status, lines = run(["check", "ecsm", "--config", str(project / "config.toml")], capsys)
    one_line(status, lines, "missing configuration", project / "signoff" / "kupole.toml")


def test_the_summary_holds_the_time_each_cell_and_the_run_took(project, capsys, stand_in, monkeypatch):
    monkeypatch.setattr(cli, "time", type("Clock", (), {"time": staticmethod(lambda: Stand.clock)}))
    monkeypatch.setattr(Stand, "clock", 1.8e9)
    monkeypatch.setattr(Stand, "spent", 7.5)
    run(["char", "--config", str(project / "config.toml")], capsys)
    summary = json.loads((project / "build" / "lib" / "summary.json").read_text())
    assert summary["cells"]["INVx8_ASAP7_75t_R"]["seconds"] == 7.5
    assert summary["seconds"] == 15.0
    assert summary["cells"]["INVx8_ASAP7_75t_R"]["operating_points"] == {"dynamic gmin after newton": 40,
                                                                          "true gmin": 2}
    assert "operating points by dynamic gmin after newton 40, true gmin 2" in run.out


# (label, edge, quantity, slew ps, load fF, measured, estimate, number)
SMALL_MISS = ("A-Y", "rise", "delay", 10, 0.72, 10e-12, 10.5e-12, 1)
LARGE_MISS = ("A-Y", "fall", "slew", 20, 1.44, 10e-12, 9e-12, 2)


@pytest.mark.parametrize("misses", [[SMALL_MISS, LARGE_MISS], [LARGE_MISS, SMALL_MISS]])
def test_refinement_names_the_worst_relative_miss_whichever_comes_first(project, capsys, stand_in, monkeypatch,
                                                                      misses):
    monkeypatch.setattr(Stand, "misses", misses)
    status, _ = run(["char", "--config", str(project / "config.toml"), "--cells", "INVx8_ASAP7_75t_R",
                     "--refine"], capsys)
    assert status == 1
    assert ("INVx8_ASAP7_75t_R: left out, 2 grid-cell centres miss 2.5% or 1 ps; worst slew fall of A-Y, "
            "at 20 ps and 1.44 fF: 9.000 ps against 10.000 ps") in run.out


def test_a_check_line_that_is_neither_a_pass_nor_a_listed_miss_counts_as_a_failure(capsys):
    lines = ["pass INVx8_ASAP7_75t_R/playback", "listed miss INVx8_ASAP7_75t_R/interpolation: 3 of 8",
             "FAIL read/kupole_R_tt.ecsm.lib: OpenSTA printed a warning", "passed INVx8", ""]
    assert cli.tally(lines) == (1, 1, 3)
    assert capsys.readouterr().out.splitlines() == lines
    assert cli.tally([]) == (0, 0, 0)


def no_run(*args, **keywords):
    raise AssertionError("a run started before the inputs were checked")


@pytest.mark.parametrize("where, old, new, key", [
    ("limits.toml", 'kind = "models"\n', 'kind = "models"\ncorner = "tt"\n', "corner"),
    ("limits.toml", 'kind = "models"\n', 'kind = "models"\ncorner = [3]\n', "corner"),
    ("config.toml", CORNER, '[corner]\nname = "tt"\n', "corner"),
    ("config.toml", f"[library]\ncells = {CELLS}\n", 'library = "INVx8_ASAP7_75t_R"\n', "library"),
    ("limits.toml", 'kind = "models"\n', 'kind = "models"\nlibrary = "INVx8_ASAP7_75t_R"\n', "library"),
    ("config.toml", 'include = "limits.toml"\n', "include = 3\n", "include"),
])
def test_a_configuration_key_of_the_wrong_shape_fails_naming_its_file(project, capsys, where, old, new, key):
    path = project / where
    path.write_text(path.read_text().replace(old, new))
    status, lines = run(["char", "--config", str(project / "config.toml")], capsys)
    one_line(status, lines, path, key)
    assert not (project / "build").exists()


def test_the_corner_is_read_from_the_configuration_and_its_includes(project):
    config, limits = project / "config.toml", project / "limits.toml"
    assert [corner["name"] for corner in cli.read_config(config)["corners"]] == ["tt"]
    config.write_text(config.read_text().replace(CORNER, ""))
    limits.write_text(LIMITS + "\n" + CORNER)
    assert [corner["name"] for corner in cli.read_config(config)["corners"]] == ["tt"]


@pytest.mark.parametrize("config_corners, limits_corners, says", [
    (CORNER.replace("tt", "ss"), "", "['ss']"),
    ("", "", "[]"),
    (CORNER, CORNER, "['tt', 'tt']"),
    (CORNER + "\n" + CORNER.replace("tt", "ss"), "", "['tt', 'ss']"),
])
def test_a_corner_other_than_tt_fails_before_any_run(project, capsys, monkeypatch, config_corners, limits_corners,
                                                     says):
    config = project / "config.toml"
    config.write_text(config.read_text().replace(CORNER, config_corners))
    (project / "limits.toml").write_text(LIMITS + "\n" + limits_corners)
    monkeypatch.setattr(spice, "Pool", None)
    status, lines = run(["char", "--config", str(config)], capsys)
    one_line(status, lines, config, f"corners {says} are not built yet; tt is")
    assert not (project / "build").exists()


@pytest.mark.parametrize("name", ["ci", "kupole"])
def test_each_signoff_configuration_holds_the_tt_corner_and_the_limits_file_none(name):
    config = cli.read_config(spice.ROOT / "signoff" / f"{name}.toml")
    assert config["corners"] == [{"name": "tt", "vdd": 0.7, "temp": 25, "lib": ["build/lib/tt/kupole_*_tt.lib"]}]
    assert [kit for _, kit in config["kits"]] == ["asap7"]
    limits = spice.ROOT / "signoff" / "kupole.limits.toml"
    assert set(tomllib.loads(limits.read_text())) == {"kind", "kit", "limits"}


@pytest.fixture
def case_copy(tmp_path, monkeypatch):
    """A copy of tests/cases that a test may damage; the study reads its SPEF files there."""
    copy = tmp_path / "cases"
    shutil.copytree(cases.CASES, copy)
    monkeypatch.setattr(cases, "CASES", copy)
    monkeypatch.setattr(cases, "CASE_LIST", copy / "nets.toml")
    return copy


@pytest.mark.parametrize("what", ["stehfest", "euler"])
@pytest.mark.parametrize("damage", ["missing", "binary"])
def test_a_missing_or_binary_spef_fails_the_study_before_any_run(case_copy, capsys, monkeypatch, what, damage):
    monkeypatch.setattr(study.concurrent.futures, "ProcessPoolExecutor", no_run)
    path = case_copy / "ttree_rlc_book_in1cm.spef"
    if damage == "missing":
        path.unlink()
    else:
        path.write_bytes(bytes(range(256)) * 4)
    status, lines = run(["study", what], capsys)
    one_line(status, lines, path)


@pytest.mark.parametrize("option", ["--book-report", "--reduction-report"])
@pytest.mark.parametrize("where", ["a folder", "in no folder"])
def test_a_nets_report_that_cannot_be_written_fails_before_any_run(tmp_path, capsys, monkeypatch, option, where):
    monkeypatch.setattr(spice, "Pool", no_run)
    target = tmp_path if where == "a folder" else tmp_path / "missing" / "report.md"
    status, lines = run(["check", "nets", option, str(target)], capsys)
    one_line(status, lines, option, target)


@pytest.fixture
def summary_run(tmp_path, monkeypatch):
    """A signoff report of two cells, INVx8 whole and BUFx4 without arc items, and the summary of a
    characterisation where build/lib/summary.json is looked for."""
    report, summary = library(tmp_path, [item("INVx8_ASAP7_75t_R/tt/delay/A-Y/rise", 10.1, [10.0]),
                                         item("INVx8_ASAP7_75t_L/tt/delay/A-Y/rise", 9.7, [10.0])],
                              ["INVx8_ASAP7_75t_R,A-Y,combinational,cell_rise,0 0,12,10\n",
                               "INVx8_ASAP7_75t_L,A-Y,combinational,cell_rise,0 0,10.5,10\n"])
    path = tmp_path / "build" / "lib" / "summary.json"
    path.parent.mkdir(parents=True)
    summary.rename(path)
    monkeypatch.setattr(library_report, "BUILD", tmp_path / "build")
    return report, path


@pytest.mark.parametrize("text", ["[]", "3", '["cells", "command", "commit", "seconds"]',
                                  '{"cells": [], "command": "kupole char", "commit": "abc1234", "seconds": 3}',
                                  '{"cells": {"INVx8_ASAP7_75t_R": 3}, "command": "kupole char", '
                                  '"commit": "abc1234", "seconds": 3}'])
def test_a_summary_that_is_not_an_object_of_cells_fails_naming_it(summary_run, capsys, text):
    report, path = summary_run
    path.write_text(text)
    status, lines = run(["report", "--signoff", str(report)], capsys)
    one_line(status, lines, path)


def test_signoff_figures_that_are_not_an_object_fail_naming_the_report(summary_run):
    report, path = summary_run
    report.write_text(report.read_text().replace('{"kit_median_error_tt_plain_pct": 3.1}', "[3.1]"))
    with pytest.raises(ReportError, match=f"{report}: figures"):
        write_report(report, summary_path=path)


@pytest.mark.parametrize("option, where", [("--output", "in no folder"), ("--output", "a folder"),
                                           ("--figures", "a file")])
def test_a_report_that_cannot_be_written_fails_before_the_report_is_built(summary_run, tmp_path, capsys,
                                                                          monkeypatch, option, where):
    monkeypatch.setattr(library_report, "read_summary", no_run)
    report, _ = summary_run
    target = {"in no folder": tmp_path / "missing" / "library.md", "a folder": tmp_path,
              "a file": report / "figures"}[where]
    status, lines = run(["report", "--signoff", str(report), option, str(target)], capsys)
    one_line(status, lines, option, target)


def test_a_report_that_fails_on_its_second_cell_leaves_no_report_and_no_figure(summary_run, tmp_path, capsys):
    report, path = summary_run
    summary = json.loads(path.read_text())
    summary["cells"]["BUFx4_ASAP7_75t_R"] = summary["cells"]["INVx8_ASAP7_75t_R"]
    path.write_text(json.dumps(summary))
    output, figures = tmp_path / "library.md", tmp_path / "figures"
    figures.mkdir()
    for earlier in (output, figures / "INVx8.png", figures / "BUFx4.png"):
        earlier.write_text("from an earlier report")
    status, lines = run(["report", "--signoff", str(report), "--output", str(output), "--figures", str(figures)],
                        capsys)
    one_line(status, lines, "BUFx4_ASAP7_75t_R was written")
    assert not output.exists() and list(figures.iterdir()) == []


def test_a_report_is_written_whole_with_its_figures(summary_run, tmp_path, capsys):
    report, _ = summary_run
    output, figures = tmp_path / "library.md", tmp_path / "figures"
    output.write_text("from an earlier report")
    status, _ = run(["report", "--signoff", str(report), "--output", str(output), "--figures", str(figures)],
                    capsys)
    assert status == 0
    assert output.read_text() + "\n" == run.out
    assert [path.name for path in figures.iterdir()] == ["INVx8.png"]


def test_an_ecsm_report_that_fails_on_its_second_cell_leaves_no_report_and_no_figure(tmp_path):
    output = tmp_path / "ecsm.md"
    for earlier in (output, tmp_path / "INVx8.ecsm.png", tmp_path / "BUFx4.ecsm.png"):
        earlier.write_text("from an earlier report")
    checks = [ecsm_check("INVx8_ASAP7_75t_R", 101.0), playback_check.CellCheck("BUFx4_ASAP7_75t_R")]
    with pytest.raises(ReportError, match="BUFx4_ASAP7_75t_R was checked, but has no playback"):
        write_ecsm_report(checks, [], "kupole check ecsm", output, tmp_path)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("option, where", [("--report", "a folder"), ("--report", "in no folder"),
                                           ("--figures", "a file")])
def test_an_ecsm_report_that_cannot_be_written_fails_before_any_run(ecsm_project, capsys, monkeypatch, option,
                                                                    where):
    monkeypatch.setattr(spice, "Pool", no_run)
    monkeypatch.setattr(playback_check, "read_inputs", lambda kit, cells: None)
    target = {"a folder": ecsm_project, "in no folder": ecsm_project / "missing" / "ecsm.md",
              "a file": ecsm_project / "config.toml" / "figures"}[where]
    status, lines = run(["check", "ecsm", "--config", str(ecsm_project / "config.toml"), option, str(target)],
                        capsys)
    one_line(status, lines, option, target)


def test_a_failed_ecsm_check_leaves_no_earlier_report_or_figure(ecsm_project, capsys, monkeypatch):
    def stopped(*args, **keywords):
        raise PlaybackError("kupole_R_tt.ecsm.lib: INVx8_ASAP7_75t_R is not indexed")

    monkeypatch.setattr(spice, "Pool", Stand)
    monkeypatch.setattr(playback_check, "read_inputs", lambda kit, cells: None)
    monkeypatch.setattr(playback_check, "check_ecsm", stopped)
    output, figures = ecsm_project / "ecsm.md", ecsm_project / "figures"
    figures.mkdir()
    for earlier in (output, figures / "INVx8.ecsm.png", figures / "NAND2x1p5.ecsm.png"):
        earlier.write_text("from an earlier check")
    status, lines = run(["check", "ecsm", "--config", str(ecsm_project / "config.toml"), "--report", str(output),
                         "--figures", str(figures)], capsys)
    one_line(status, lines, "is not indexed")
    assert not output.exists() and list(figures.iterdir()) == []


@pytest.fixture
def bench_build(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "BUILD", tmp_path)
    (tmp_path / "bench.json").write_text("from an earlier bench")
    return tmp_path


@pytest.mark.parametrize("cells, says", [
    (["nokit"], "nokit"),
    (["INVx8_ASAP7_75t_R", "nokit"], "nokit"),
    (["INVx8_ASAP7_75t_R", "AOI22xp5_ASAP7_75t_R", "INVx8_ASAP7_75t_R"], "more than once: INVx8_ASAP7_75t_R"),
])
def test_a_bench_cell_that_the_kit_lacks_fails_before_any_folder_or_run_and_leaves_no_earlier_figures(
        cells, says, bench_build, capsys, monkeypatch):
    monkeypatch.setattr(bench, "NgSpice", no_run)
    monkeypatch.setattr(bench, "measure_cells", no_run)
    status, lines = run(["bench", "--cells", *cells], capsys)
    one_line(status, lines, says)
    assert list(bench_build.iterdir()) == []


@pytest.mark.parametrize("earlier", [False, True])
def test_a_failed_bench_leaves_no_earlier_bench_figures_and_writes_no_report(bench_build, capsys, monkeypatch,
                                                                            earlier):
    def stopped(cells, folder, processes):
        raise bench.BenchError(f"{cells[0]}: the reference run does not reach the last ECSM fraction")

    monkeypatch.setattr(bench, "measure_cells", stopped)
    if earlier:
        (bench_build / "bench.md").write_text("from an earlier bench")
    status, lines = run(["bench", "--cells", "INVx8_ASAP7_75t_R", "--report", str(bench_build / "bench.md")], capsys)
    one_line(status, lines, "INVx8_ASAP7_75t_R: the reference run")
    assert not (bench_build / "bench.json").exists() and not (bench_build / "bench.md").exists()


def test_a_bench_cell_that_fails_in_its_process_ends_the_bench_with_its_error(tmp_path):
    # the good cell's process is ended with the pool, long before its table is done
    with pytest.raises(KitError, match="nokit"):
        bench.measure_cells(["INVx8_ASAP7_75t_R", "nokit"], tmp_path, 2)


def test_a_report_whose_summary_is_unread_leaves_no_earlier_report_or_figure(summary_run, tmp_path, capsys):
    report, path = summary_run
    path.unlink()
    output, figures = tmp_path / "library.md", tmp_path / "figures"
    figures.mkdir()
    for earlier in (output, figures / "INVx8.png"):
        earlier.write_text("from an earlier report")
    status, lines = run(["report", "--signoff", str(report), "--output", str(output), "--figures", str(figures)],
                        capsys)
    one_line(status, lines, path)
    assert not output.exists() and list(figures.iterdir()) == []


@pytest.mark.parametrize("option", ["--book-report", "--reduction-report"])
def test_a_check_of_the_nets_that_fails_before_its_run_leaves_no_earlier_report(tmp_path, capsys, monkeypatch,
                                                                                option):
    from kupole.check import nets as net_check
    orders = tmp_path / "orders.csv"
    orders.write_text("garbled\n")
    monkeypatch.setattr(net_check, "ORDERS", orders)
    monkeypatch.setattr(spice, "Pool", no_run)
    target = tmp_path / "report.md"
    target.write_text("from an earlier run")
    status, lines = run(["check", "nets", option, str(target)], capsys)
    one_line(status, lines, orders)
    assert not target.exists()


def test_a_study_net_whose_response_never_settles_is_one_line_naming_it(capsys, monkeypatch):
    from kupole.tline import exact
    monkeypatch.setattr(study, "plan", lambda net, tree=None: exact.Plan(net, error="never settles"))
    net = type("Net", (), {"name": "line_rc_m2_2um_n1"})()
    with pytest.raises(NetError, match="line_rc_m2_2um_n1: never settles"):
        study.net_errors(net)


@pytest.fixture
def ecsm_source(project, kit):
    """The R flavour's ECSM file, where kupole excerpt looks for it, holding INVx8 and AND2x2."""
    return ecsm.write(project / "build" / "lib" / "tt" / "kupole_R_tt.ecsm.lib", "test", ecsm_models(kit),
                      "written by the test")


def excerpt(cell, output, capsys):
    return run(["excerpt", "--cell", cell, "--output", str(output)], capsys)


def test_an_excerpt_of_a_whole_file_is_written(ecsm_source, tmp_path, capsys):
    status, lines = excerpt("INVx8_ASAP7_75t_R", tmp_path / "sample.lib", capsys)
    assert (status, lines) == (0, [])
    assert list(ecsm.read(tmp_path / "sample.lib").cells) == ["INVx8_ASAP7_75t_R"]


def set_start(text):
    return text.index("values : \\\n", text.index(ecsm.SET))


@pytest.mark.parametrize("damage, says", [
    (lambda text: text.rstrip()[:-1], "not Liberty"),
    (lambda text: text[:len(text) // 2], "not Liberty"),
    (lambda text: text[:set_start(text)] + 'values : "nan, 1";\n' + text[set_start(text):],
     "INVx8_ASAP7_75t_R A rise_transition ecsm_waveform_set: values is given 2 times"),
    (lambda text: re.sub(r'(values : \\\n\s*")[^,]*', r"\1nan", text, count=1),
     "INVx8_ASAP7_75t_R A rise_transition ecsm_waveform_set values: a value is not finite"),
    (lambda text: text.replace("  nom_voltage : 0.7;\n", ""), "library: no nom_voltage"),
    (lambda text: text.replace("  cell (AND2x2_ASAP7_75t_R)", text[text.index("  cell (INVx8"):text.index(
        "  cell (AND2x2")] + "  cell (AND2x2_ASAP7_75t_R)"), "cell INVx8_ASAP7_75t_R is named more than once"),
], ids=["last brace", "half", "values twice", "not finite", "no nom_voltage", "cell twice"])
def test_an_excerpt_of_a_damaged_file_is_one_line_naming_it(ecsm_source, tmp_path, capsys, damage, says):
    text = ecsm_source.read_text()
    ecsm_source.write_text(damage(text))
    assert ecsm_source.read_text() != text
    status, lines = excerpt("INVx8_ASAP7_75t_R", tmp_path / "sample.lib", capsys)
    assert status == 2
    one_line(status, lines, ecsm_source, says)
    assert not (tmp_path / "sample.lib").exists()


@pytest.mark.parametrize("cell, says", [
    ("BUFx4_ASAP7_75t_R", ["kupole_R_tt.ecsm.lib: no cell BUFx4_ASAP7_75t_R"]),
    ("INVx8_ASAP7_75t_L", ["missing ECSM file", "kupole_L_tt.ecsm.lib"]),
    ("nokit", ["nokit is not an ASAP7 7.5-track cell name"]),
])
def test_an_excerpt_of_a_cell_the_file_lacks_is_one_line(ecsm_source, tmp_path, capsys, cell, says):
    status, lines = excerpt(cell, tmp_path / "sample.lib", capsys)
    assert status == 2
    one_line(status, lines, *says)
    assert not (tmp_path / "sample.lib").exists()


@pytest.mark.parametrize("where", ["a folder", "in no folder"])
def test_an_excerpt_that_cannot_be_written_fails_before_reading(project, tmp_path, capsys, monkeypatch, where):
    monkeypatch.setattr(ecsm, "read", no_run)
    target = tmp_path if where == "a folder" else tmp_path / "missing" / "sample.lib"
    status, lines = excerpt("INVx8_ASAP7_75t_R", target, capsys)
    assert status == 2
    one_line(status, lines, "--output", target)
    assert not (tmp_path / "missing").exists()


@pytest.mark.parametrize("old, new, says", [
    ("load_ff = [0.36, 3.06, 5.76]", "load_ff = [0.36, 3.06, 5.49]",
     "INVx8_ASAP7_75t_R: the load axis ends at 5.49 fF, below the 5.5 fF total of short"),
    ("load_ff = [0.36, 3.06, 5.76]", "load_ff = [0.41, 3.06, 5.76]",
     "INVx8_ASAP7_75t_R: the load axis starts at 0.41 fF, above 0.36 fF"),
    ("load_ff = [0.36, 0.72, 1.44]", "load_ff = [0.36, 0.72, 1.19]",
     "NAND2x1p5_ASAP7_75t_R: the load axis ends at 1.19 fF, below the 1.2 fF total of shorter"),
    ("load_ff = [0.36, 3.06, 5.76]", "load_ff = [0.36, 3.06, 5.5]", None),
])
def test_an_index_short_of_the_drive_matrix_fails_before_any_run(project, capsys, monkeypatch, old, new, says):
    (project / "index.toml").write_text(INDEX.replace(old, new))
    monkeypatch.setattr(spice, "Pool", no_run)
    if says is None:
        with pytest.raises(AssertionError, match="a run started"):
            cli.main(["char", "--config", str(project / "config.toml")])
        return
    status, lines = run(["char", "--config", str(project / "config.toml")], capsys)
    one_line(status, lines, project / "index.toml", says, "drive.toml", "--refine")
    assert not (project / "build").exists()


def test_the_near_end_below_the_axis_fails_naming_the_net(project, capsys, monkeypatch):
    (project / "drive.toml").write_text(DRIVE.replace("0.4", "0.359"))
    monkeypatch.setattr(spice, "Pool", no_run)
    status, lines = run(["char", "--config", str(project / "config.toml")], capsys)
    one_line(status, lines, "INVx8_ASAP7_75t_R: the load axis starts at 0.36 fF, above the 0.359 fF near end of short")


@pytest.mark.parametrize("content, says", [
    (None, "missing"),
    (DRIVE.split("\n\n")[0], "has no [NAND2x1p5], so nothing says which nets NAND2x1p5_ASAP7_75t_R drives"),
    (DRIVE.replace("total_ff = 5.5,", "total_ff = -5.5,"), "not a capacitance above zero"),
    (DRIVE.replace("largest_total_ff = 5.5", "largest_total_ff = 5.4"), "is not the largest total"),
    (DRIVE + "[INVx8\n", "drive.toml"),
])
def test_a_bad_drive_matrix_fails_before_any_run(project, capsys, monkeypatch, content, says):
    path = project / "drive.toml"
    if content is None:
        path.unlink()
    else:
        path.write_text(content)
    monkeypatch.setattr(spice, "Pool", no_run)
    status, lines = run(["char", "--config", str(project / "config.toml")], capsys)
    one_line(status, lines, says)
    assert not (project / "build").exists()


def test_the_driver_slews_are_written_and_read_beside_the_index(tmp_path):
    path = tmp_path / "index.toml"
    char.write_index({"INVx8_ASAP7_75t_R": ([5, 10, 20], [0.36, 3.06, 5.76]),
                      "NAND2x1p5_ASAP7_75t_R": ([5, 10], [0.36, 0.72])}, path,
                     {"INVx8_ASAP7_75t_R": [5, 7.5, 10, 20]})
    assert char.read_index(path)["INVx8_ASAP7_75t_R"] == ([5, 10, 20], [0.36, 3.06, 5.76])
    assert char.read_driver_slews(path) == {"INVx8_ASAP7_75t_R": [5, 7.5, 10, 20]}
    path.write_text(path.read_text().replace("driver_slew_ps = [5, 7.5, 10, 20]", "driver_slew_ps = [5, 10, 7.5]"))
    with pytest.raises(char.CharacterisationError, match="driver_slew_ps does not increase"):
        char.read_driver_slews(path)


@pytest.mark.parametrize("driver, says", [
    (["BUFx4_ASAP7_75t_R"], "--driver names BUFx4_ASAP7_75t_R, which this run does not characterise"),
    (["INVx8_ASAP7_75t_R", "INVx8_ASAP7_75t_R"], "--driver names INVx8_ASAP7_75t_R more than once"),
])
def test_a_driver_cell_outside_the_run_fails_before_any_run(project, capsys, monkeypatch, driver, says):
    monkeypatch.setattr(spice, "Pool", no_run)
    status, lines = run(["char", "--config", str(project / "config.toml"), "--driver", *driver], capsys)
    one_line(status, lines, says)
