"""The kupole command line."""

import argparse
import json
import sys
import time
from pathlib import Path

from kupole.char.characterise import CharacterisationError
from kupole.char.drive import DriveError
from kupole.char.driver import DriverError
from kupole.char.ecsm import EcsmError
from kupole.char.playback import PlaybackError
from kupole.char.unseen import UnseenError
from kupole.check.nets import OrdersError, read_orders
from kupole.files import output_file, output_folder, read_toml
from kupole.kit import KitError
from kupole.measure import MeasureError
from kupole.nets.net import NetError
from kupole.pending import PendingError
from kupole.report import ReportError
from kupole.spice import BUILD, ROOT, SpiceError, write_whole
from kupole.sta import ReadError


class ConfigError(ValueError):
    pass


def read_config(path):
    """Cells, corners and kit names of a signoff configuration, with the files it includes."""
    path = Path(path)
    data = read_toml(path, ConfigError, f"missing configuration {path}")
    corners = data.get("corner", [])
    if not isinstance(corners, list) or not all(isinstance(corner, dict) for corner in corners):
        raise ConfigError(f"{path}: corner must be [[corner]] tables, not {corners!r}")
    library = data.get("library", {})
    if not isinstance(library, dict):
        raise ConfigError(f"{path}: library must be a [library] table, not {library!r}")
    include = data.get("include")
    if include is not None and not isinstance(include, str):
        raise ConfigError(f"{path}: include must be the name of a file, not {include!r}")
    corners = list(corners)
    kits = [(path, data["kit"])] if "kit" in data else []
    cells = library.get("cells", [])
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise ConfigError(f"{path}: [library] cells must be a list of cell names, not {cells!r}")
    if repeated(cells):
        raise ConfigError(f"{path}: [library] cells names {', '.join(repeated(cells))} more than once")
    if include:
        included = read_config(ROOT / include)
        corners += included["corners"]
        kits += included["kits"]
    return {"cells": cells, "corners": corners, "kits": kits}


def repeated(cells):
    return sorted({cell for cell in cells if cells.count(cell) > 1})


def chosen_cells(args, config, doing):
    """The cells that --cells names, or the configuration's where it names none."""
    if args.cells == []:
        raise ConfigError("--cells names no cell; leave it out to take every cell of the configuration")
    if args.cells and repeated(args.cells):
        raise ConfigError(f"--cells names {', '.join(repeated(args.cells))} more than once")
    cells = args.cells or config["cells"]
    if not cells:
        raise ConfigError(f"{args.config}: [library] cells is empty, so there is nothing to {doing}")
    return cells


def kit_name(config, asked):
    """The one kit that the command line and the configuration's files name; asap7 if none does."""
    from kupole.kit import KITS

    named = [(path, name) for path, name in config["kits"]]
    if asked:
        named.append(("--kit", asked))
    for where, name in named:
        if name not in KITS:
            raise ConfigError(f"{where}: kit {name!r} is not on this machine, which has {', '.join(KITS)}")
    if len({name for _, name in named}) > 1:
        raise ConfigError("the kits named differ: "
                          + ", ".join(f"{name} in {where}" for where, name in named))
    return named[0][1] if named else "asap7"


def command_line():
    return "kupole " + " ".join(sys.argv[1:])


def tally(lines):
    """Print a check's lines; (passed, listed misses, failures) among them."""
    for line in lines:
        print(line)
    passed = sum(line.startswith("pass ") for line in lines)
    listed = sum(line.startswith("listed miss ") for line in lines)
    return passed, listed, len(lines) - passed - listed


def library_path(corner, flavour):
    return BUILD / "lib" / corner / f"kupole_{flavour}_{corner}.lib"


def characterise(args):
    from kupole.char import characterise as char
    from kupole.char import drive, ecsm, liberty
    from kupole.check import driver as driver_check
    from kupole.kit import Kit
    from kupole.report import commit
    from kupole.spice import Pool, PoolBroken

    config = read_config(args.config)
    cells = chosen_cells(args, config, "characterise")
    corners = [corner.get("name") for corner in config["corners"]]
    if corners != ["tt"]:
        raise ConfigError(f"{args.config}: corners {corners} are not built yet; tt is")
    kit = Kit(kit_name(config, args.kit), "tt")
    index = char.read_index(char.INDEX_FILE) if char.INDEX_FILE.exists() else {}
    driver_axes = char.read_driver_slews(char.INDEX_FILE) if char.INDEX_FILE.exists() else {}
    matrix = drive.read(drive.DRIVE_FILE)
    nets = {}
    for cell in cells:
        kit.netlist(cell)
        if not args.refine and cell not in index:
            raise ConfigError(f"{cell} has no entry in {char.INDEX_FILE}; kupole char --refine "
                              "(make library) measures and writes one")
        nets[cell] = drive.driven(cell, matrix)
        short = None if args.refine else drive.uncovered(cell, index[cell][1], nets[cell])
        if short:
            raise ConfigError(f"{char.INDEX_FILE}: {short}, in {drive.DRIVE_FILE.name}; kupole char --refine "
                              "(make library) extends the axis")
    driven = _driver_cells(args, cells)
    asked = {kit.flavour(cell)[1] for cell in cells}
    flavours = [flavour for flavour in ("R", "L", "SL") if flavour in asked]
    # what this run replaces goes first, so that a failed run leaves nothing stale
    for flavour in flavours:
        library_path("tt", flavour).unlink(missing_ok=True)
        ecsm.path_of("tt", flavour).unlink(missing_ok=True)
    (BUILD / "lib" / "summary.json").unlink(missing_ok=True)
    summary = {"cells": {}, "command": command_line(), "commit": commit()}
    started = time.time()
    with Pool([kit.osdi], [kit.models]) as pool:
        characteriser = char.Characteriser(pool, kit)
        models = {}
        for cell in cells:
            begun = time.time()
            counted = (characteriser.transients, characteriser.points)
            methods = dict(pool.methods)
            try:
                if args.refine:
                    slews, loads, misses = characteriser.refine(cell, nets=nets[cell])
                    index[cell] = (slews, loads)
                    driver_axes.pop(cell, None)
                    char.write_index(index, char.INDEX_FILE, driver_axes)
                else:
                    slews, loads = index[cell]
                    misses = []
                model = characteriser.model(cell, slews, loads)
                forced_runs = characteriser.forced
                driver_error = None
                try:
                    if cell in driven and args.refine:
                        driver_axes[cell], driver_misses = driver_check.refine(characteriser, model,
                                                                               char.AXIS_LIMIT)
                        char.write_index(index, char.INDEX_FILE, driver_axes)
                        if driver_misses:
                            worst = driver_check.worst(driver_misses)
                            print(f"{cell}: {len(driver_misses)} driver-model points at slew midpoints miss 2.5% "
                                  f"or 1 ps with {len(driver_axes[cell])} slews; worst "
                                  f"{driver_check.point_line(worst)}")
                    elif cell in driven:
                        characteriser.drivers(model, driver_axes.get(cell))
                except (DriverError, MeasureError, SpiceError) as error:
                    # the tables stand without the models, whose absence check driver fails
                    driver_error = str(error)
                    for tables in model.groups:
                        tables.driver = {}
                    print(f"{cell}: no driver model, {error}")
                errors = characteriser.step_errors(cell, slews, loads) if args.step_check else {}
            except PoolBroken:
                raise
            except (SpiceError, KitError, char.CharacterisationError) as error:
                summary["cells"][cell] = {"error": str(error)}
                print(f"{cell}: left out, {error}")
                continue
            transients = (characteriser.transients - counted[0]) / max(characteriser.points - counted[1], 1)
            entry = {"slews": len(slews), "loads": len(loads), "seconds": round(time.time() - begun, 1),
                     "transients_per_point": round(transients, 3),
                     "operating_points": {label: count - methods.get(label, 0)
                                          for label, count in pool.methods.items() if count > methods.get(label, 0)},
                     "misses": [list(map(_jsonable, miss)) for miss in misses],
                     "forced_runs": characteriser.forced - forced_runs,
                     "driver_error": driver_error,
                     "driver_slews": driver_axes.get(cell, slews) if cell in driven else [],
                     "step_errors": {table.name: list(pair) for table, pair in errors.items()}}
            summary["cells"][cell] = entry
            if misses:
                worst = max(misses, key=lambda miss: abs(miss[5] - miss[6]) / abs(miss[5]))
                print(f"{cell}: left out, {len(misses)} grid-cell centres miss 2.5% or 1 ps; worst "
                      f"{worst[2]} {worst[1]} of {worst[0]}, at {worst[3]} ps and {worst[4]} fF: "
                      f"{worst[6] * 1e12:.3f} ps against {worst[5] * 1e12:.3f} ps")
                continue
            models[cell] = model
            found = ", ".join(f"{label} {count}" for label, count in entry["operating_points"].items())
            print(f"{cell}: {len(slews)} x {len(loads)} index, {entry['seconds']} s, "
                  f"{transients:.3f} transients a table point, operating points by {found}")
            for table, (delay, slew) in errors.items():
                print(f"  {table.name}: step policy against a quarter of its step, worst delay "
                      f"{100 * delay:.4f}%, worst slew {100 * slew:.4f}%")
    written = []
    for flavour in flavours:
        chosen = [models[cell] for cell in cells if cell in models and kit.flavour(cell)[1] == flavour]
        if not chosen:
            continue
        path = library_path("tt", flavour)
        liberty.write(path, f"kupole_{flavour}_tt", chosen,
                      f"written by {summary['command']} (kupole/char/liberty.py)")
        waveforms = ecsm.path_of("tt", flavour)
        ecsm.write(waveforms, f"kupole_{flavour}_tt_ecsm", chosen,
                   f"written by {summary['command']} (kupole/char/ecsm.py)")
        written += [str(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
                    for path in (path, waveforms)]
    summary["libraries"] = written
    summary["seconds"] = round(time.time() - started, 1)
    (BUILD / "lib").mkdir(parents=True, exist_ok=True)
    write_whole(BUILD / "lib" / "summary.json", json.dumps(summary, indent=1))
    for path in written:
        print(f"wrote {path}")
    if len(models) < len(cells):
        return 1
    return 0


def _driver_cells(args, cells):
    """The cells whose driver model a run builds: those that --driver names, or every cell of the run where
    it names none."""
    if args.driver is None:
        return []
    if not args.driver:
        return list(cells)
    if repeated(args.driver):
        raise ConfigError(f"--driver names {', '.join(repeated(args.driver))} more than once")
    outside = [cell for cell in args.driver if cell not in cells]
    if outside:
        raise ConfigError(f"--driver names {', '.join(outside)}, which this run does not characterise")
    return list(args.driver)


def _jsonable(value):
    return float(value) if hasattr(value, "__float__") and not isinstance(value, str) else value


def report(args):
    from kupole.report import write_report
    print(write_report(Path(args.signoff), output_file(args.output, "--output", ConfigError),
                       output_folder(args.figures, "--figures", ConfigError)))
    return 0


def nets(args):
    from kupole.nets import generate, routed
    if args.gcd_list:
        chosen = routed.write()
        print(f"kupole nets --gcd-list: wrote {len(chosen)} nets of {routed.FIXTURE.relative_to(ROOT)} to "
              f"{routed.LIST.relative_to(ROOT)}")
        return 0
    if args.check:
        found = generate.check()
        print(f"kupole nets --check: {len(found)} nets in tests/cases are as kupole nets writes them "
              "and read back element by element")
    else:
        found = generate.write()
        print(f"kupole nets: wrote {len(found)} nets and drive.toml to tests/cases")
    return 0


def check(args):
    if args.what == "nets":
        return check_nets(args)
    if args.what == "ecsm":
        return check_ecsm(args)
    if args.what == "driver":
        return check_driver(args)
    from kupole.check.read import check_read
    status, lines = check_read(args.liberty)
    passed, listed, failed = tally(lines)
    print(f"kupole check read: {passed} items passed, {listed} listed misses, "
          f"{failed} failures")
    return status


def checked_cells(args):
    """(the kit, the cells that a check of written files takes, every cell of the library): the cells of
    --cells, each in the configuration, or all of its cells; the library's cells are those whose rows
    another configuration's run judges."""
    from kupole.kit import Kit

    config = read_config(args.config)
    cells = chosen_cells(args, config, "check")
    unknown = [cell for cell in args.cells or [] if cell not in config["cells"]]
    if unknown:
        raise ConfigError(f"{args.config} does not list {', '.join(unknown)}")
    kit = Kit(kit_name(config, None), "tt")
    for cell in cells:
        kit.netlist(cell)
    return kit, cells, read_config(ROOT / "signoff" / "kupole.toml")["cells"]


def check_driver(args):
    from kupole.char import ecsm
    from kupole.char.characterise import read_index
    from kupole.check import driver as driver_check
    from kupole.spice import Pool

    kit, cells, known = checked_cells(args)
    index = read_index()
    files = {kit.flavour(cell)[1]: ecsm.path_of("tt", kit.flavour(cell)[1]) for cell in cells}
    libraries = {flavour: ecsm.read(path) for flavour, path in files.items()}
    started = time.time()
    checks = []
    with Pool([kit.osdi], [kit.models]) as pool:
        for cell in cells:
            library = libraries[kit.flavour(cell)[1]]
            if cell not in library.cells:
                checks.append(driver_check.ArcCheck(f"{cell}/present", problem=driver_check.ABSENT))
                continue
            checks += driver_check.check_cell(pool, kit, cell, library, index, study=args.levels_study)
    status, lines, leave_out = driver_check.judge(checks, known=known)
    for flavour, path in files.items():
        dropped = [item for item in leave_out if kit.flavour(item.split("/")[0])[1] == flavour]
        if dropped:
            ecsm.remove_drivers(path, dropped)
    passed, listed, failed = tally(lines)
    for check in checks:
        if check.study:
            print(driver_check.study_line(check))
    print(f"kupole check driver: {passed} items passed, {listed} listed misses, {failed} failures; driver "
          f"models left out of the ECSM files: {', '.join(leave_out) or 'none'} ({time.time() - started:.0f} s)")
    return status


def check_ecsm(args):
    from kupole.check import ecsm as ecsm_check
    from kupole.report import clear, ecsm_outputs, write_ecsm_report
    from kupole.spice import Pool

    output = output_file(args.report, "--report", ConfigError)
    figures = output_folder(args.figures, "--figures", ConfigError)
    kit, cells, known = checked_cells(args)
    inputs = ecsm_check.read_inputs(kit, cells)
    clear(ecsm_outputs(cells, output, figures))
    started = time.time()
    with Pool([kit.osdi], [kit.models]) as pool:
        status, lines, checks, leave_out = ecsm_check.check_ecsm(pool, kit, inputs, known)
    passed, listed, failed = tally(lines)
    print(f"kupole check ecsm: {passed} items passed, {listed} listed misses, "
          f"{failed} failures; left out of the ECSM files: {', '.join(leave_out) or 'none'} "
          f"({time.time() - started:.0f} s)")
    text = write_ecsm_report(checks, leave_out, command_line(), output, figures)
    print(text if not args.report else f"wrote {args.report}")
    return status


def unseen_points(args):
    from kupole.char import characterise, unseen

    index = characterise.read_index(characterise.INDEX_FILE)
    path = unseen.write(unseen.draw(index), unseen.UNSEEN_FILE)
    print(f"kupole unseen: wrote {path.relative_to(ROOT)}")
    return 0


def excerpt(args):
    from kupole.char import ecsm
    from kupole.kit import Kit

    output = output_file(args.output, "--output", ConfigError)
    path = ecsm.path_of("tt", Kit.flavour(args.cell)[1])
    ecsm.excerpt(path, args.cell, output, command_line())
    print(f"kupole excerpt: wrote {output}")
    return 0


def check_nets(args):
    from kupole.kit import Kit
    from kupole.nets import cases, routed
    from kupole.report import clear
    from kupole.spice import Pool
    from kupole.check.nets import check_nets as run

    book_report = output_file(args.book_report, "--book-report", ConfigError)
    reduction_report = output_file(args.reduction_report, "--reduction-report", ConfigError)
    clear(path for path in (book_report, reduction_report) if path)
    kit = Kit()
    nets, _ = cases.read(kit=kit)
    routed_nets = routed.nets()
    committed = None if args.write_orders else read_orders()
    with Pool([kit.osdi], [kit.models]) as pool:
        status, lines, results = run(pool, nets + routed_nets, write_orders=args.write_orders,
                                     variants=bool(args.reduction_report), committed=committed, whole=True)
    passed, listed, failed = tally(lines)
    print(f"kupole check nets: {results.pop('reduced summary')}")
    checked = nets + routed_nets
    failed_nets = len({net.name for net in checked for line in lines if line.startswith(f"FAIL {net.name}/")})
    print(f"kupole check nets: {passed} items passed, {listed} listed misses, "
          f"{failed} failures; nets failed: {failed_nets} of {len(checked)}")
    if args.book_report:
        from kupole.tline.book import write_report
        write_report(book_report, nets, results, command_line())
        print(f"wrote {args.book_report}")
    if args.reduction_report:
        from kupole.reduce.report import write_report as write_reduction
        write_reduction(reduction_report, nets, results, command_line())
        print(f"wrote {args.reduction_report}")
    return status


def study(args):
    from kupole.tline import study as inversions
    table = inversions.table(args.what)
    try:
        best = inversions.choose(table)
    except ValueError as error:
        print(inversions.text(table, None))
        print(f"kupole study {args.what}: {error}")
        return 1
    print(inversions.text(table, best))
    print(f"kupole study {args.what}: the measured best is {best.label}")
    return 0


def bench(args):
    from kupole.bench import CELLS, BenchError, run_bench
    report = output_file(args.report, "--report", ConfigError)
    try:
        return run_bench(args.cells or CELLS, report, command_line())
    except BenchError as error:
        print(f"kupole: {error}", file=sys.stderr)
        return 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kupole", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    char = commands.add_parser("char", help="characterise cells into NLDM Liberty")
    char.add_argument("--config", default="signoff/ci.toml", help="signoff configuration naming the cells")
    char.add_argument("--cells", nargs="*", help="only these cells")
    char.add_argument("--refine", action="store_true", help="refine the index and commit it")
    char.add_argument("--kit", help="the kit, if the configuration names none: asap7")
    char.add_argument("--driver", nargs="*",
                      help="also build the driver model of these cells, or of every cell of the run if none")
    char.add_argument("--step-check", action="store_true",
                      help="also measure every table at a quarter of its step and print the policy's error")
    char.set_defaults(run=characterise)
    rep = commands.add_parser("report", help="error histograms per cell and flavour of the last "
                                             "characterisation and its signoff run")
    rep.add_argument("--signoff", default="build/signoff/ci/report.json")
    rep.add_argument("--output", help="also write the report here")
    rep.add_argument("--figures", help="also draw each cell's histograms as a PNG in this folder")
    rep.set_defaults(run=report)
    net = commands.add_parser("nets", help="write every net of tests/cases/nets.toml as SPICE and SPEF")
    net.add_argument("--check", action="store_true",
                     help="compare the committed files with a fresh write and read them back")
    net.add_argument("--gcd-list", action="store_true",
                     help="only write tests/cases/gcd_nets.csv, the routed gcd nets that check nets models")
    net.set_defaults(run=nets)
    chk = commands.add_parser("check", help="own checks of the written files")
    chk.add_argument("what", choices=["read", "nets", "ecsm", "driver"],
                     help="read: OpenSTA reads every SPEF of tests/cases; nets: the exact and reduced "
                          "models of every net against ngspice and each other; ecsm: the written ECSM "
                          "waveforms played back at unseen points against the transistor-level cell; "
                          "driver: each arc's driver model solved into the table loads at table slews and "
                          "slew midpoints against the transistor-level cell")
    chk.add_argument("--config", default="signoff/ci.toml",
                     help="ecsm, driver: signoff configuration naming the cells")
    chk.add_argument("--cells", nargs="*", help="ecsm, driver: only these cells of the configuration")
    chk.add_argument("--report", help="ecsm: also write the report here")
    chk.add_argument("--figures", help="ecsm: also draw each cell's histograms as a PNG in this folder")
    chk.add_argument("--liberty", default=str(library_path("tt", "R")), help="Liberty holding the driver")
    chk.add_argument("--levels-study", action="store_true",
                     help="driver: also print each model's worst error at the table slews on fewer levels")
    chk.add_argument("--book-report", help="nets: also write the book's T-tree report here")
    chk.add_argument("--reduction-report", help="nets: also write the reduced models' report here")
    chk.add_argument("--write-orders", action="store_true",
                     help="nets: first write the chosen orders to tests/cases/orders.csv")
    chk.set_defaults(run=check)
    uns = commands.add_parser("unseen", help="draw the unseen points of tests/cases/unseen.toml from the "
                                             "committed index")
    uns.set_defaults(run=unseen_points)
    exc = commands.add_parser("excerpt", help="one cell of the written ECSM file with its header, as a sample")
    exc.add_argument("--cell", required=True)
    exc.add_argument("--output", required=True)
    exc.set_defaults(run=excerpt)
    stu = commands.add_parser("study", help="studies of the method")
    stu.add_argument("what", choices=["stehfest", "euler"],
                     help="stehfest: the number of Gaver-Stehfest terms M; euler: the Euler method's "
                          "number of terms M and contour shift")
    stu.set_defaults(run=study)
    ben = commands.add_parser("bench", help="CPU per table point and worst error of our step policy and "
                                             "CharLib's, and of a fresh ngspice process a point")
    ben.add_argument("--cells", nargs="+", help="only these cells; the six cells in the R flavour if none")
    ben.add_argument("--report", help="also write the Markdown report here")
    ben.set_defaults(run=bench)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (SpiceError, KitError, NetError, ReadError, PendingError, ConfigError,
            CharacterisationError, DriveError, DriverError, ReportError, EcsmError, PlaybackError, UnseenError, OrdersError) as error:
        print(f"kupole: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("kupole: interrupted", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
