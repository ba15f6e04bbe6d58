"""reports/reduction.md: chosen orders and the Table 1.2 metrics of exact and reduced responses per
net family, and the book's Chapter 1 example beside its Table 1.2."""

import tomllib

import numpy as np

from kupole.char.decks import PICO
from kupole.measure import MeasureError
from kupole.reduce import metrics, moments, pade
from kupole.reduce.check import ADMITTANCE, DELAY, EXTREME, HIGHEST, NONE, SLEW, describe
from kupole.reduce.moments import ReductionError
from kupole.spice import ROOT
from kupole.tline.book import commit
from kupole.tline.mna import PoleResidue

EXAMPLE = ROOT / "tests" / "fixtures" / "book_chapter1_example.toml"
VARIANTS = (("dominant", "1.12"), ("markov", "1.13"), ("equal", "equal split"))


def family(net):
    shape = "T-trees" if net.topology == "ttree" else "lines"
    layer = "the book's Table 2.1" if net.family == "book" else "asap7 layers"
    return f"{net.kind.upper()} {shape} on {layer}"


def example():
    """(book, ours) of the Chapter 1 example: the fixture and our figures for its three responses."""
    with open(EXAMPLE, "rb") as handle:
        book = tomllib.load(handle)
    poles = np.array(book["poles"], dtype=complex)
    exact = PoleResidue(poles, pade.residues_of(book["numerator"], poles))
    timing = moments.series(book["numerator"], book["denominator"], 4)
    markov = moments.markov(exact, 3)
    order = book["reduced"]["order"]
    models = {"original": exact, "timing": pade.reduce(exact, timing, order, "equal"),
              "markov": pade.reduce(exact, timing, order, "equal", markov)}
    ours = {}
    for key, model in models.items():
        found = metrics.step_metrics(model)
        ise = metrics.ise(exact, model) if key != "original" else float("nan")
        ours[key] = [found.rise, found.peak, found.settling, 2 * np.pi * found.bandwidth, ise]
    return book, ours, models


def _cell(value, digits=4):
    """A figure to `digits` significant digits, or as given when `digits` is None."""
    if value is None or not np.isfinite(value):
        return "—"
    return f"{value:g}" if digits is None else f"{value:.{digits}g}"


def example_lines():
    book, ours, models = example()
    table = book["table"]
    lines = ["## The Chapter 1 example", "",
             "Equation 1.6 with the denominator (s+1)(s+2)…(s+8) (the fixture says why), reduced to order 2 by "
             "the book's equal split. Our centres are "
             + " and ".join(f"{pole.real:.4f}" for pole in models["timing"].poles)
             + "; the numerators are "
             + " and ".join(_numerator(model) for model in (models["timing"], models["markov"]))
             + " (equations 1.14 and 1.15 print 14.3557 s + 4.6454 and 18 s + 4.6454 from centres rounded to "
             "four decimals).", "",
             "| figure | original, book | original, ours | timing moments, book | timing moments, ours "
             "| with Markov, book | with Markov, ours |",
             "|---|---|---|---|---|---|---|"]
    for number, row in enumerate(table["rows"]):
        cells = [row]
        for key in ("original", "timing", "markov"):
            cells += [_cell(table[key][number], None), _cell(ours[key][number], 5)]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["",
              "Our bandwidth is the frequency 3 dB below the DC gain; in rad/s it reproduces the book's figures, "
              "which the table labels Hz. Settling is the last exit from a band of 2% of the final value; the "
              "book's settling times are not reproduced by that definition or by 2% of the peak. Our integral "
              "square errors are the book's two figures in the other order: the model of equation 1.12 is the "
              "closer one. Rise is 10-90% of the final value.", ""]
    return lines


def _numerator(model):
    """The numerator of a second-order model over its monic denominator, in unscaled time."""
    low, high = model.numerator * model.scale ** (model.order - np.arange(model.order))
    return f"{high:.4f} s + {low:.4f}"


def write_report(path, nets, results, command):
    lines = ["# Reduced models", "",
             f"Written by `{command}` at commit {commit()}.", "",
             "Each sink's transfer is reduced by pole clustering and a Pade numerator (the book's Chapter 1): "
             "the k - 1 most dominant poles kept, the rest in one tail cluster, the numerator by equation 1.12 "
             f"from timing moments. The order is the least k from 1 to {HIGHEST} whose response to the net's "
             f"ramp is within {100 * DELAY:g}% of delay, {100 * SLEW:g}% of 10-90% slew and "
             f"{1e3 * EXTREME:g} mV of overshoot and undershoot of the exact pole-residue response; "
             "the orders with the numerator of equation 1.13 and with the book's equal split are given beside "
             f"it ({NONE}: no order meets the bounds). The metrics are those of Table 1.2 on the unit step "
             "response: 50% delay, 10-90% rise, 2% settling, overshoot above the final value, the -3 dB "
             "bandwidth and the integral square error (ISE) of the reduced step response, each of the exact "
             "response and then the reduced model's error, at the chosen order or, where none meets the "
             "bounds, at the closest.", ""]
    lines += example_lines()
    groups = {}
    for net in nets:
        if net.name in results and "reduced" in results[net.name]:
            groups.setdefault(family(net), []).append(net)
    for title, members in groups.items():
        lines += [f"## {title}", "",
                  "| net | sink | order (1.12, 1.13, equal split) | delay (ps) | rise (ps) | settling (ps) "
                  "| overshoot | bandwidth (GHz) | ISE (V² ps) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for net in members:
            chosen = results[net.name]["reduced"]
            for model, choices in chosen.items():
                if model != ADMITTANCE:
                    lines.append(_sink_row(net.name, model, choices))
        lines.append("")
    lines += ["## Driving-point admittance", "",
              "Y(s)/s reduced with the same clustering and numerator, its direct term (the root's own "
              "capacitance) kept; the order is the least whose root voltage, driven by the net's ramp through "
              "its source resistance, meets the same bounds against the exact root voltage.", "",
              "| net | order | errors at that order, or at the closest |", "|---|---|---|"]
    for net in nets:
        if net.name not in results or "reduced" not in results[net.name]:
            continue
        choice = results[net.name]["reduced"][ADMITTANCE]["dominant"]
        shown = choice.order or choice.closest
        text = describe(choice.trials[shown]) if shown else "not measured"
        lines.append(f"| {net.name} | {choice.order or NONE} | {text} |")
    lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def _sink_row(name, sink, choices):
    orders = [str(choices[key].order or NONE) if key in choices else "not run" for key, _ in VARIANTS]
    choice = choices["dominant"]
    exact = choice.exact
    model = choice.model or choice.models.get(choice.closest)
    try:
        reference = metrics.step_metrics(exact)
        found = metrics.step_metrics(model) if model is not None else None
        ise = metrics.ise(exact, model) if model is not None else None
    except (MeasureError, ReductionError) as error:
        return f"| {name} | {sink} | {', '.join(orders)} | not measured: {error} ||||||"

    def pair(key, scale, digits=4):
        value = getattr(reference, key) / scale
        if found is None:
            return f"{value:.{digits}g}"
        other = getattr(found, key) / scale
        return f"{value:.{digits}g} ({100 * (other - value) / value:+.3f}%)" if value else f"{value:.{digits}g}"

    overshoot = f"{100 * reference.overshoot:.2f}%"
    if found is not None:
        overshoot += f" ({100 * found.overshoot:.2f}%)"
    return (f"| {name} | {sink} | {', '.join(orders)} | {pair('delay', PICO)} | {pair('rise', PICO)} | "
            f"{pair('settling', PICO)} | {overshoot} | {pair('bandwidth', 1e9)} | "
            f"{_cell(ise / PICO if ise is not None else None, 3)} |")
