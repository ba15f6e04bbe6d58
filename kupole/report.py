"""Short report of a characterisation and the signoff run that judged it."""

import json
import subprocess
from pathlib import Path

from kupole.spice import BUILD, ROOT


class ReportError(RuntimeError):
    pass


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                               capture_output=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               text=True, capture_output=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ReportError(f"cannot read the commit: {error}") from error
    return found.stdout.strip() + (" with uncommitted changes" if dirty else "")


def arc_errors(report):
    """Worst delay and slew error per cell, from the items that signoff re-simulated."""
    checks = report.get("checks")
    if not isinstance(checks, dict) or "arcs" not in checks:
        raise ReportError("the signoff report has no arcs check")
    worst = {}
    for item in checks["arcs"]["items"]:
        if "table_ps" not in item:
            continue
        if not item.get("ngspice_ps"):
            raise ReportError(f"item {item['name']} has a table value but no ngspice value")
        cell, _, kind, *_ = item["name"].split("/")
        table = float(item["table_ps"])
        error = max(abs(table - float(value)) for value in item["ngspice_ps"])
        reference = min(abs(float(value)) for value in item["ngspice_ps"])
        share = error / reference if reference else float("inf")
        entry = worst.setdefault(cell, {}).setdefault(kind, (0.0, 0.0, ""))
        if share > entry[0]:
            worst[cell][kind] = (share, error, item["name"])
    return worst


def write_report(signoff_report, output=None):
    if not signoff_report.exists():
        raise ReportError(f"missing signoff report {signoff_report}")
    report = json.loads(signoff_report.read_text())
    summary_path = BUILD / "lib" / "summary.json"
    if not summary_path.exists():
        raise ReportError(f"missing {summary_path}: run kupole char first")
    summary = json.loads(summary_path.read_text())
    worst = arc_errors(report)
    lines = [f"Characterisation by `{summary['command']}` and `signoff run` ({report['name']}), "
             f"at commit {commit()}. Verdict: SIGNOFF {report['verdict']}.", ""]
    figures = report.get("figures", {})
    for name, value in sorted(figures.items()):
        lines.append(f"- {name}: {value:.3g}")
    lines += ["", "| cell | index | seconds | worst delay error | worst slew error | state |",
              "|---|---|---|---|---|---|"]
    for cell, entry in summary["cells"].items():
        if "error" in entry:
            lines.append(f"| {cell} | | | | | left out: {entry['error']} |")
            continue
        errors = worst.get(cell, {})
        cells = []
        for kind in ("delay", "slew"):
            if kind in errors:
                share, error, _ = errors[kind]
                cells.append(f"{share * 100:.2f}% ({error:.3f} ps)")
            else:
                cells.append("not judged")
        state = "left out: refinement misses" if entry["misses"] else "written"
        lines.append(f"| {cell} | {entry['slews']} x {entry['loads']} | {entry['seconds']} | "
                     f"{cells[0]} | {cells[1]} | {state} |")
    text = "\n".join(lines) + "\n"
    if output:
        Path(output).write_text(text)
    return text
