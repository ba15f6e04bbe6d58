"""The book's T-tree (Chapter 2, Tables 2.2 to 2.5) through our models, beside the printed figures."""

import subprocess
import tomllib

from kupole.char.decks import PICO
from kupole.spice import ROOT
from kupole.tline import euler, stehfest

BOOK = ROOT / "tests" / "fixtures" / "book_ttree.toml"
MODELS = (("exact", "pole-residue, N = 20"), ("ngspice", "ngspice, N = 20"),
          ("distributed stehfest", "distributed, Gaver-Stehfest"), ("distributed", "distributed, Euler"),
          ("ltra", "ngspice LTRA"))


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot name the commit of this run: {error}") from error
    return head + (" with uncommitted changes" if changed else "")


def _net_name(length):
    text = f"{length:g}".replace(".", "p")
    return f"ttree_rlc_book_in{text}cm"


def tables(nets, results, book):
    """Rows of (input cm, sink, figure, book SPICE, book model, ours by model) for both figures."""
    ramps = {net.name: net.ramp for net in nets}
    rows = []
    for sink_number, side in ((1, "first"), (2, "second")):
        for index, length in enumerate(book["input_cm"]):
            name = _net_name(length)
            net = results.get(name, {})
            sink = f"snk{sink_number}:A"
            ramp = ramps.get(name, 0.0)
            delays = {key: (net[key][sink].delay + ramp / 2) / PICO for key, _ in MODELS if key in net}
            peaks = {key: 1.0 + net[key][sink].overshoot for key, _ in MODELS if key in net}
            rows.append((length, side, "delay", book[side]["spice_delay_ps"][index],
                         book[side]["model_delay_ps"][index], delays))
            rows.append((length, side, "peak", book[side]["spice_peak_v"][index],
                         book[side]["model_peak_v"][index], peaks))
    return rows


def write_report(path, nets, results, command):
    with open(BOOK, "rb") as handle:
        book = tomllib.load(handle)
    rows = tables(nets, results, book)
    lines = [
        "# The book's T-tree through our models",
        "",
        f"Written by `{command}` at commit {commit()}; Gaver-Stehfest with M = {stehfest.TERMS}, the Euler "
        f"method with M = {euler.TERMS} and contour shift {euler.SHIFT:g}.",
        "",
        "The nets are `ttree_rlc_book_in*cm` of tests/cases: the 1:2 T-tree of Chapter 2, Table 2.1, with 20 "
        "sections a line, driven by a 1 V ramp of 0.1 ns through 50 ohm. The book's columns are its Tables 2.2 "
        "to 2.5 (the LTspice run and the book's Gaver-Stehfest model). Delays are counted, as in the book, "
        "from the start of the ramp; the peak is the highest voltage at the sink. Each of our columns gives "
        "its error against the book's SPICE figure in brackets.",
        "",
    ]
    for figure, unit, title in (("delay", "ps", "50% delay"), ("peak", "V", "Peak")):
        for side in ("first", "second"):
            lines += [f"## {title}, {side} output line", "",
                      "| input (cm) | book SPICE | book model | " + " | ".join(name for _, name in MODELS) + " |",
                      "|---" * (3 + len(MODELS)) + "|"]
            for length, row_side, row_figure, spice, model, ours in rows:
                if row_side != side or row_figure != figure:
                    continue
                cells = [f"{length:g}", f"{spice:g}", f"{model:g} ({_error(model, spice)})"]
                for key, _ in MODELS:
                    cells.append(f"{ours[key]:.{2 if unit == 'ps' else 4}f} ({_error(ours[key], spice)})"
                                 if key in ours else "not measured")
                lines.append("| " + " | ".join(cells) + " |")
            lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def _error(value, reference):
    return f"{100 * (value - reference) / reference:+.2f}%"
