"""kupole check nets: the exact models of every net of tests/cases against ngspice and each other.

Per net, the pole-residue response of the SPEF is held against an ngspice transient of NAME.sp,
and the inversion of the ABCD chain of the SPEF against the pole-residue response: Gaver-Stehfest
on RC nets, the Euler method on RLC nets, whose ringing real abscissae cannot follow (design
review R2). For the book's nets the distributed form inverted by the Euler method is held against
ngspice's LTRA lines of the case list. Gaver-Stehfest on a single-pole RC is held against the
closed form. All of these are gates: delay and slew within 1%, overshoot and undershoot within
10 mV. The reduced model of every sink and the reduced admittance of every net are held against
the pole-residue response, and their orders against tests/cases/orders.csv (gates, but for a model
that no order up to 8 gets within its bounds, which stands on the pending list)."""

from dataclasses import dataclass, field

import numpy as np

from kupole.measure import MeasureError
from kupole.nets import cases, spef, subckt
from kupole.nets.net import NetError
from kupole.nets.points import ramp_sweep
from kupole.pending import PENDING, Miss, judge
from kupole.reduce import check as reduced_check
from kupole.reduce.moments import ReductionError
from kupole.tline import abcd, euler, mna, stehfest
from kupole.tline.response import Edges, compare, measure, measure_function
from kupole.tline.tree import build

PREFIX = "kupole-check:nets:"
DELAY = 0.01
SLEW = 0.01
EXTREME = 0.010
CLOSED_FORM = 0.005
RATIOS = (0.016, 0.16, 2.0)
# the response is run until it stays within this share of the swing, then a quarter longer
SETTLED = 1e-3
HORIZON_SLOWEST = 20
STEPS_PER_SLEW = 200
STEPS_PER_RAMP = 20
GRID = 2001


@dataclass
class Plan:
    """The exact response of one net, read from its SPEF, and the run it is held against."""

    net: object
    tree: object = None
    exact: dict = field(default_factory=dict)
    edges: dict = field(default_factory=dict)
    stop: float = 0.0
    steps: int = 0
    error: str = ""


def plan(net, tree=None):
    """The exact response of a net from its SPEF, or from `tree` where one is given."""
    found = Plan(net)
    try:
        found.tree = tree or build(spef.read(cases.CASES / f"{net.name}.spef"))
        found.exact = mna.pole_residue(found.tree, net.source_resistance)
        found.stop = settling(found.exact, net.ramp)
        for sink, response in found.exact.items():
            found.edges[sink] = measure_function(lambda t, r=response: r.ramp(t, net.ramp), found.stop,
                                                 net.ramp)
    except (NetError, MeasureError) as error:
        found.error = str(error)
        return found
    slew = min(edges.slew for edges in found.edges.values())
    step = min(slew / STEPS_PER_SLEW, net.ramp / STEPS_PER_RAMP)
    found.steps = int(np.ceil(found.stop / step))
    return found


def settling(exact, ramp):
    """A quarter beyond the last time any sink is more than SETTLED from the swing."""
    slowest = max(response.slowest for response in exact.values())
    time = np.linspace(0.0, ramp + HORIZON_SLOWEST * slowest, 4001)
    settle = ramp
    for response in exact.values():
        outside = np.nonzero(np.abs(response.ramp(time, ramp) - 1.0) > SETTLED)[0]
        if len(outside) and outside[-1] == len(time) - 1:
            raise MeasureError(f"the exact response has not settled after {time[-1]:.4g} s")
        if len(outside):
            settle = max(settle, time[outside[-1]])
    return 1.25 * settle


def stacked_transfer(tree, net):
    """H_k(s) of every sink from the ABCD chain, stacked with the sinks first."""
    def transfer(s):
        found = abcd.transfer(tree, s, net.source_resistance)
        return np.stack([found[sink] for sink in tree.sinks])

    return transfer


def inverse_edges(ramp, tree, net, stop, waves=None):
    """Edges of each sink from an inversion `ramp(transfer, t, T)` on the ABCD chain of `tree`;
    `waves` are the ramp responses on the grid of 2001 points from 0 to `stop`, where at hand."""
    transfer = stacked_transfer(tree, net)

    def all_sinks(t):
        return ramp(transfer, t, net.ramp)

    grid = np.linspace(0.0, stop, GRID)
    waves = all_sinks(grid) if waves is None else waves
    return {sink: measure(grid, waves[number], net.ramp, 1.0, lambda t, n=number: all_sinks(t)[n])
            for number, sink in enumerate(tree.sinks)}


def stehfest_edges(tree, net, stop, terms=stehfest.TERMS, waves=None):
    """Edges of each sink from Gaver-Stehfest with M = `terms`."""
    return inverse_edges(Inversion("stehfest", terms).ramp, tree, net, stop, waves)


def worst(errors):
    """The largest magnitude of each error over the sinks."""
    keys = ("delay", "slew", "overshoot", "undershoot")
    return {key: max(errors, key=lambda error: abs(error[key]))[key] for key in keys}


def describe(error):
    return (f"worst delay {100 * error['delay']:+.4f}%, slew {100 * error['slew']:+.4f}%, "
            f"overshoot {1e3 * error['overshoot']:+.2f} mV, undershoot {1e3 * error['undershoot']:+.2f} mV")


def misses(error):
    bounds = {"delay": DELAY, "slew": SLEW, "overshoot": EXTREME, "undershoot": EXTREME}
    return [key for key, bound in bounds.items() if not abs(error[key]) <= bound]


@dataclass(frozen=True)
class Inversion:
    """A numerical inversion and its parameters: Gaver-Stehfest with M terms, or the Euler method
    with M terms and its contour shift."""

    method: str = "stehfest"
    terms: int = stehfest.TERMS
    factor: float = euler.SHIFT

    def ramp(self, transfer, t, ramp):
        if self.method == "stehfest":
            return stehfest.ramp(transfer, t, ramp, self.terms)
        return euler.ramp(transfer, t, ramp, self.terms, self.factor)

    def step(self, transfer, t, checked=True):
        """The step response; `checked` False lets the Euler method return what it has not converged on,
        for a study."""
        if self.method == "stehfest":
            return stehfest.step(transfer, t, self.terms)
        return euler.step(transfer, t, self.terms, self.factor, euler.TOLERANCE if checked else None)

    @property
    def label(self):
        if self.method == "stehfest":
            return f"M = {self.terms}"
        return f"M = {self.terms}, shift {self.factor:g}"


STEHFEST = Inversion("stehfest", stehfest.TERMS)
EULER = Inversion("euler", euler.TERMS, euler.SHIFT)


def single_pole(terms=stehfest.TERMS, inversion=None):
    """{item: largest pointwise error over 10% to 90% of the swing}, step and ramp at each tau/T, of
    `inversion` or else Gaver-Stehfest with M = `terms`."""
    inversion = inversion or Inversion("stehfest", terms)
    found = {}
    ramp = 1.0
    for ratio in RATIOS:
        tau = ratio * ramp
        transfer = lambda s, tau=tau: 1 / (1 + s * tau)
        step_time = np.linspace(-np.log(0.9), -np.log(0.1), 2001) * tau
        step = inversion.step(transfer, step_time)
        closed_step = 1 - np.exp(-step_time / tau)
        found[f"single-pole/step/tau-{ratio:g}T"] = float(np.max(np.abs(step - closed_step)))
        closed = mna.PoleResidue(np.array([-1 / tau + 0j]), np.array([1 / tau + 0j]))
        horizon = np.linspace(0, ramp + 10 * tau, 20001)
        exact = closed.ramp(horizon, ramp)
        inside = horizon[(exact >= 0.1) & (exact <= 0.9)]
        time = np.linspace(inside[0], inside[-1], 2001)
        value = inversion.ramp(transfer, time, ramp)
        found[f"single-pole/ramp/tau-{ratio:g}T"] = float(np.max(np.abs(value - closed.ramp(time, ramp))))
    return found


def check_nets(pool, nets=None, terms=stehfest.TERMS, pending=None, orders=None, write_orders=False,
               variants=False, committed=None, whole=None):
    """(status, lines, results) over every net of the case list, or of `nets`.

    The committed orders, unless given as `committed`, are read before any run, and a missing or
    garbled file is an OrdersError; with `write_orders` the chosen orders are written to `orders`
    instead. Rows of `orders` that name no checked model fail when the whole case list is checked:
    when `nets` is not given, or `whole` says that it is the whole list. `variants` adds the Markov
    and equal-split reductions of each sink to the results, for the report.
    """
    whole = nets is None if whole is None else whole
    nets = nets if nets is not None else cases.read()[0]
    orders = orders or reduced_check.ORDERS
    if committed is None and not write_orders:
        committed = reduced_check.read_orders(orders)
    items, failures, figures, gates, results = [], {}, {}, set(), {}
    for item, error in single_pole(terms).items():
        items.append(item)
        gates.add(item)
        text = f"largest error {100 * error:.2e}% of the swing over 10% to 90%"
        if error <= CLOSED_FORM:
            figures[item] = text
        else:
            failures[item] = f"{text}, beyond {100 * CLOSED_FORM:g}%"
    plans = [plan(net) for net in nets]
    sweeps, owners = [], []
    for found in plans:
        if found.error:
            continue
        net = found.net
        path = cases.CASES / f"{net.name}.sp"
        if path.exists():
            sweeps.append(ramp_sweep(net, path.read_text(), found.stop, found.steps))
            owners.append((net.name, "ngspice"))
        if net.family == "book":
            sweeps.append(ramp_sweep(net, subckt.ltra_text(net), found.stop, found.steps))
            owners.append((net.name, "ltra"))
    runs = dict(zip(owners, pool.run(sweeps)))
    for found in plans:
        net = found.net
        kinds = ["ngspice", "gaver-stehfest" if net.kind == "rc" else "euler"]
        kinds += ["ltra"] if net.family == "book" else []
        for kind in kinds:
            items.append(f"{net.name}/{kind}")
            gates.add(f"{net.name}/{kind}")
        if found.error:
            for kind in kinds:
                failures[f"{net.name}/{kind}"] = found.error
            continue
        results[net.name] = {"exact": found.edges}
        for kind in kinds:
            item = f"{net.name}/{kind}"
            try:
                measured, reference = _pair(kind, found, runs, terms, results[net.name])
                error = worst([compare(measured[sink], reference[sink]) for sink in found.tree.sinks])
            except (MeasureError, NetError, euler.InversionError) as failure:
                failures[item] = f"not measured: {failure}"
                continue
            missed = misses(error)
            if missed:
                failures[item] = f"{describe(error)}; misses {', '.join(missed)}"
            else:
                figures[item] = describe(error)
    reduced = {}
    for found in plans:
        item = f"{found.net.name}/reduced"
        try:
            if found.error:
                raise NetError(found.error)
            reduced[found.net.name] = reduced_check.reduce_net(found, variants)
        except (ReductionError, NetError, MeasureError) as failure:
            items.append(item)
            gates.add(item)
            failures[item] = f"not reduced: {failure}"
    if write_orders:
        reduced_check.write_orders(reduced, orders)
        committed = reduced_check.read_orders(orders)
    for name, chosen in reduced.items():
        results[name]["reduced"] = chosen
        judged, missed, measured = reduced_check.judge_net(name, chosen, committed, orders)
        items += judged
        failures.update(missed)
        figures.update(measured)
        gates.update(item for item in judged if not isinstance(missed.get(item), Miss))
    if whole:
        checked = {(name, model) for name, chosen in reduced.items() for model in chosen}
        extra = reduced_check.stale(committed, checked)
        items.append("orders")
        gates.add("orders")
        if extra:
            failures["orders"] = (f"{orders} holds {len(extra)} rows of no checked model, first "
                                  f"{extra[0][0]} {extra[0][1]}")
    status, lines = judge(PREFIX, items, failures, pending or PENDING, gates, figures)
    results["reduced summary"] = reduced_check.summary(lines, committed)
    return status, lines, results


def _pair(kind, found, runs, terms, results):
    """(model, reference) edges of one item; both go into `results` too."""
    net = found.net
    if kind == "ngspice":
        if (net.name, "ngspice") not in runs:
            raise NetError(f"missing subcircuit {cases.CASES / f'{net.name}.sp'}")
        results["ngspice"] = _run_edges(found.tree, runs[net.name, "ngspice"])
        return results["ngspice"], found.edges
    if kind == "gaver-stehfest":
        results["gaver-stehfest"] = stehfest_edges(abcd.lumped(found.tree), net, found.stop, terms)
        return results["gaver-stehfest"], found.edges
    if kind == "euler":
        results["euler"] = inverse_edges(EULER.ramp, abcd.lumped(found.tree), net, found.stop)
        return results["euler"], found.edges
    results["ltra"] = _run_edges(found.tree, runs[net.name, "ltra"])
    results["distributed"] = inverse_edges(EULER.ramp, abcd.distributed(found.tree), net, found.stop)
    results["distributed stehfest"] = stehfest_edges(abcd.distributed(found.tree), net, found.stop, terms)
    return results["distributed"], results["ltra"]


def _run_edges(tree, run):
    return {sink: Edges(**found["edges"]) for sink, found in zip(tree.sinks, run[0]["sinks"])}
