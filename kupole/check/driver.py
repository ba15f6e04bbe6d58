"""kupole check driver: each arc's driver model, as read from the ECSM file, solved into every table load at
each table slew and each slew midpoint, against the transistor-level cell at the same point."""

from dataclasses import dataclass, field

from kupole import pending
from kupole.char import arcs
from kupole.char.characterise import Characteriser, CentreProbe, centre
from kupole.char.decks import FEMTO, PICO
from kupole.char.driver import Driver, DriverError, SlewTable, chosen_side
from kupole.check.ecsm import matched

PREFIX = "kupole-check:driver:"
SHARE = 0.025
FLOOR = 1e-12
MISS = "the driver model misses 2.5% or 1 ps"
ABSENT = "holds no driver model"
# levels kept in the study of how few hold the share: every level, then every second, third and fifth
STRIDES = (1, 2, 3, 5)


def bound(reference):
    return max(SHARE * abs(reference), FLOOR)


@dataclass
class Point:
    """The model against the transistor-level cell at one slew and load (s, F)."""

    slew: float
    load: float
    midpoint: bool
    delay: float
    transition: float
    reference_delay: float
    reference_transition: float

    def ratio(self):
        """The larger of the delay and slew errors, each over its bound."""
        return max(abs(self.delay - self.reference_delay) / bound(self.reference_delay),
                   abs(self.transition - self.reference_transition) / bound(self.reference_transition))

    def misses(self):
        return self.ratio() > 1

    def errors(self):
        return ((self.delay - self.reference_delay) / self.reference_delay,
                (self.transition - self.reference_transition) / self.reference_transition)


def worst(points):
    """The point whose error is largest against its bound; the first of equal ones."""
    if not points:
        raise ValueError("no point to choose from")
    found = points[0]
    for point in points[1:]:
        if point.ratio() > found.ratio():
            found = point
    return found


def point_line(point):
    delay, slew = point.errors()
    where = "slew midpoint" if point.midpoint else "table slew"
    return (f"at {point.slew / PICO:g} ps ({where}) and {point.load / FEMTO:g} fF: delay {100 * delay:+.3f}% "
            f"({(point.delay - point.reference_delay) / PICO:+.3f} ps of {point.reference_delay / PICO:.3f} ps), "
            f"slew {100 * slew:+.3f}% ({(point.transition - point.reference_transition) / PICO:+.3f} ps of "
            f"{point.reference_transition / PICO:.3f} ps)")


def figures(point):
    delay, slew = point.errors()
    return (pending.Figure("delay", 100 * delay, "%"), pending.Figure("slew", 100 * slew, "%"))


def item_name(group, edge):
    """A pending key's item has no space: the pin, the sense, the `when` if any, and the output edge."""
    when = f"-when-{group.when.replace(' ', '')}" if group.when else ""
    return f"{group.pin}-{group.sense}{when}-{edge}"


def midpoints(slews):
    return [centre(low, high) for low, high in zip(slews, slews[1:])]


@dataclass
class ArcCheck:
    item: str
    points: list = field(default_factory=list)
    problem: str = ""
    # {levels kept: the worst point's error over its bound at the table slews}
    study: dict = field(default_factory=dict)


def solve_points(driver, table, probe, slews, loads, mids, thresholds):
    """The model against the probe's runs of its own side state, `table`, at every slew and slew midpoint
    (ps) and load (fF)."""
    found = []
    for slew in [*slews, *mids]:
        for load in loads:
            delay, transition = driver.measure(slew * PICO, load * FEMTO, thresholds)
            run = probe.of(table, slew, load)
            found.append(Point(slew * PICO, load * FEMTO, slew in mids and slew not in slews, delay, transition,
                               run["delay"], run["transition"]))
    return found


def modelled(probe, group, edge, slews, loads):
    """The side state whose run a group's model holds: the one slowest at the most index points."""
    members = group.tables(edge)
    sides = [arcs.slowest([probe.of(table, slew, load)["delay"] for table in members])
             for slew in slews for load in loads]
    return members[chosen_side(sides)]


def driver_slews(driver):
    return [float(f"{table.slew / PICO:.6g}") for table in driver.tables]


def check_cell(pool, kit, cell, library, index, study=False):
    """One ArcCheck a timing group and output edge of the cell, from its drivers in the ECSM file: at the
    index slews and the model's own, and at the midpoints of the model's slews."""
    function = kit.function(cell)
    thresholds = kit.header(cell).fractions()
    slews, loads = index[cell]
    found = matched(cell, arcs.groups(function), library)
    axes = {tuple(driver_slews(driver)) for arc in found.values() for driver in arc.drivers.values() if driver}
    wanted = {(slew, load) for axis in axes for slew in [*slews, *axis, *midpoints(axis)] for load in loads}
    probe = CentreProbe(Characteriser(pool, kit), cell, sorted(wanted)) if wanted else None
    checks = []
    for group, arc in found.items():
        for edge in ("rise", "fall"):
            check = ArcCheck(f"{cell}/{item_name(group, edge)}")
            driver = arc.drivers.get(edge)
            if driver is None:
                check.problem = ABSENT
            else:
                axis = driver_slews(driver)
                table = modelled(probe, group, edge, slews, loads)
                try:
                    check.points = solve_points(driver, table, probe, sorted({*slews, *axis}), loads,
                                                midpoints(axis), thresholds)
                    if study:
                        # the ends and the middle of each axis
                        ends = (lambda values: sorted({values[0], values[len(values) // 2], values[-1]}))
                        reference = {(slew, load): (probe.of(table, slew, load)["delay"],
                                                    probe.of(table, slew, load)["transition"])
                                     for slew in ends(axis) for load in ends(loads)}
                        check.study = level_study(driver, ends(axis), ends(loads), thresholds, reference)
                except DriverError as error:
                    check.problem = f"the model cannot be solved: {error}"
            checks.append(check)
    return checks


def refine(characteriser, model, limit):
    """The slew axis of the cell's driver models, from its index slews, with each slew midpoint inserted
    where a model misses there, until every midpoint holds or the axis holds `limit` slews; the models of
    the last axis stay in `model`. Returns the axis (ps) and the misses at its midpoints."""
    thresholds = model.header.fractions()
    slews = list(model.slews)
    while True:
        characteriser.drivers(model, slews)
        mids = midpoints(slews)
        probe = CentreProbe(characteriser, model.cell, [(slew, load) for slew in mids for load in model.loads])
        missed = {}
        for tables in model.groups:
            for edge in ("rise", "fall"):
                table = tables.group.tables(edge)[chosen_side(tables.side[edge])]
                for point in solve_points(tables.driver[edge], table, probe, [], model.loads, mids, thresholds):
                    if point.misses():
                        missed.setdefault(float(f"{point.slew / PICO:.6g}"), []).append(point)
        room = limit - len(slews)
        if not missed or room <= 0:
            return slews, [point for points in missed.values() for point in points]
        slews = sorted({*slews, *sorted(missed)[:room]})


def judge(checks, path=pending.PENDING, known=()):
    """(status, lines, items whose model is left out of the ECSM file). A check that could not run fails
    unexcused; rows of cells that this run did not check are left to the run that checks them, but must
    name a cell of `known`."""
    found, failures, passed, leave_out = [], {}, {}, []
    for check in checks:
        found.append(check.item)
        if check.problem:
            failures[check.item] = pending.Miss(f"{check.problem}", ABSENT) if check.problem == ABSENT \
                else check.problem
            continue
        if not check.points:
            failures[check.item] = "no point was compared"
            continue
        point = worst(check.points)
        missed = [item for item in check.points if item.misses()]
        if missed:
            failures[check.item] = pending.Miss(f"{len(missed)} of {len(check.points)} points: {MISS}; worst "
                                                + point_line(point), MISS, figures(point))
            leave_out.append(check.item)
        else:
            passed[check.item] = "worst " + point_line(point)
    status, lines = pending.judge(PREFIX, found, failures, path, figures=passed)
    checked = {item.split("/")[0] for item in found}
    kept = [line for line in lines
            if not (line.startswith(f"FAIL {PREFIX}") and line[len(f"FAIL {PREFIX}"):].split("/")[0] not in checked
                    and line[len(f"FAIL {PREFIX}"):].split("/")[0] in known)]
    return int(any(line.startswith("FAIL ") for line in kept)), kept, leave_out


def level_study(driver, slews, loads, thresholds, reference):
    """{levels kept: worst ratio over the table points}, the model rebuilt on every STRIDES-th level (each
    keeping both ends) against `reference` {(slew ps, load fF): (delay, slew)}; a model that cannot be
    solved on fewer levels has no ratio (None)."""
    found = {}
    for stride in STRIDES:
        tables = []
        for table in driver.tables:
            keep = list(range(0, len(table.levels), stride))
            if keep[-1] != len(table.levels) - 1:
                keep.append(len(table.levels) - 1)
            tables.append(SlewTable(table.slew, table.ramp, table.levels[keep], table.times, table.current[keep],
                                    table.capacitance))
        thinned = Driver(driver.vdd, driver.input_rising, driver.rising, driver.ramp_share, tables)
        points = []
        try:
            for slew in slews:
                for load in loads:
                    delay, transition = thinned.measure(slew * PICO, load * FEMTO, thresholds)
                    points.append(Point(slew * PICO, load * FEMTO, False, delay, transition, *reference[slew, load]))
        except DriverError:
            found[len(tables[0].levels)] = None
            continue
        found[len(tables[0].levels)] = worst(points).ratio()
    return found


def study_line(check):
    shown = ", ".join(f"{levels} levels {'unsolved' if ratio is None else f'{ratio:.2f}'}"
                      for levels, ratio in check.study.items())
    return (f"levels {check.item}: the worst error at the ends and middle of both axes over its bound, 2.5% or "
            f"1 ps: {shown}")
