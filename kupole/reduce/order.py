"""The least order of each reduced model: a reduced transfer for every sink and a reduced
driving-point admittance for every net, each of the least order that meets its bounds against the
exact pole-residue response."""

from dataclasses import dataclass, field

from kupole.measure import MeasureError
from kupole.reduce import admittance, moments, pade
from kupole.reduce.moments import ReductionError
from kupole.tline import mna
from kupole.tline.response import compare, measure_function
from kupole.tline.tree import Tree

ADMITTANCE = "admittance"
NO_ROOT_CAPACITANCE = "holds no capacitance, so its root voltage behind the source has a direct term"
DELAY = 0.005
SLEW = 0.005
EXTREME = 0.010
HIGHEST = 8
BOUNDS = {"delay": DELAY, "slew": SLEW, "overshoot": EXTREME, "undershoot": EXTREME, "dip": EXTREME}


@dataclass
class Choice:
    """The least order that meets the bounds, or None, and the errors or reason of every order tried."""

    order: object
    model: object
    trials: dict = field(default_factory=dict)
    models: dict = field(default_factory=dict)
    exact: object = None
    # why no order was tried
    reason: str = ""

    @property
    def closest(self):
        """The measured order whose largest error share of its bound is least."""
        measured = {order: error for order, error in self.trials.items() if isinstance(error, dict)}
        if not measured:
            return None
        return min(measured, key=lambda order: (share(measured[order]), order))


def share(error):
    return max(abs(error[key]) / bound for key, bound in BOUNDS.items())


def misses(error):
    return [key for key, bound in BOUNDS.items() if not abs(error[key]) <= bound]


def describe(error):
    return (f"delay {100 * error['delay']:+.4f}%, slew {100 * error['slew']:+.4f}%, "
            f"overshoot {1e3 * error['overshoot']:+.2f} mV, undershoot {1e3 * error['undershoot']:+.2f} mV, "
            f"dip {1e3 * error['dip']:+.2f} mV")


def choose(build, respond, reference, ramp, stop, highest=HIGHEST):
    """The least order from 1 to `highest` whose ramp response meets the bounds against `reference`."""
    trials, models = {}, {}
    for order in range(1, highest + 1):
        try:
            model = build(order)
        except ReductionError as error:
            trials[order] = str(error)
            continue
        if not model.conditioning <= pade.CONDITIONING:
            trials[order] = f"conditioning {model.conditioning:.6g} beyond {pade.CONDITIONING:g}"
            continue
        if not model.matching <= pade.MATCHING:
            trials[order] = f"moment matching condition {model.matching:.6g} beyond {pade.MATCHING:g}"
            continue
        try:
            response = respond(model)
            error = compare(measure_function(lambda t: response.ramp(t, ramp), stop, ramp), reference)
        except ReductionError as failure:
            trials[order] = str(failure)
            continue
        except MeasureError as failure:
            trials[order] = f"not measured: {failure}"
            continue
        trials[order], models[order] = error, model
        if not misses(error):
            return Choice(order, model, trials, models)
    return Choice(None, None, trials, models)


def sink_key(sink):
    return sink.partition(":")[0]


def reduce_net(found, variants=False):
    """{model: {variant: Choice}} of one planned net; the models are its sinks and `admittance`."""
    net, tree = found.net, found.tree
    timing = moments.timing(tree, net.source_resistance, HIGHEST)
    chosen = {}
    for sink, exact in found.exact.items():
        markov = moments.markov(exact, HIGHEST)
        kinds = {"dominant": ("dominant", None)}
        if variants:
            kinds.update({"markov": ("dominant", markov), "equal": ("equal", None)})
        chosen[sink_key(sink)] = {
            kind: choose(lambda k, rule=rule, given=given: pade.reduce(exact, timing[sink], k, rule, given),
                         lambda model: model, found.edges[sink], net.ramp, found.stop)
            for kind, (rule, given) in kinds.items()}
        for choice in chosen[sink_key(sink)].values():
            choice.exact = exact
    if not tree.capacitance.get(tree.root, 0.0) > 0:
        reason = f"the driver pin {tree.root} {NO_ROOT_CAPACITANCE} that the reduced admittance cannot hold"
        chosen[ADMITTANCE] = {"dominant": Choice(None, None, reason=reason)}
        return chosen
    seen = admittance.exact(tree)
    rest = admittance.moments(tree, HIGHEST)
    root = root_response(tree, net.source_resistance)
    reference = measure_function(lambda t: root.ramp(t, net.ramp), found.stop, net.ramp)

    def build(order):
        return admittance.Admittance(seen.direct, pade.reduce(seen.rest, rest, order))

    chosen[ADMITTANCE] = {"dominant": choose(build, lambda model: admittance.root_response(
        model, net.source_resistance), reference, net.ramp, found.stop)}
    return chosen


def root_response(tree, source_resistance):
    """The exact root voltage over the source voltage, from the MNA pencil of the whole net."""
    rooted = Tree(tree.name, tree.root, [tree.root], tree.nodes, tree.edges, tree.children, tree.capacitance)
    return mna.pole_residue(rooted, source_resistance)[tree.root]
