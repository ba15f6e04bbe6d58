"""OpenSTA on the nets of tests/cases: `kupole check read`.

Each net is read into OpenSTA with a one-net Verilog wrapper: the driver INVx8_ASAP7_75t_R from
the written R library, and at each sink an instance of `kupole_sink`, a receiver of zero input capacitance,
because the SPEF already holds the whole sink load. The check passes a net when OpenSTA prints no
warning or error, annotates every driver but the top-level input, and sees the net's whole
capacitance on the driver's net with no pin capacitance added. Before OpenSTA reads a SPEF, the
project's reader reads it and it must hold the net element by element.

OpenSTA 3.1 drops *INDUC entries, and with them each section's series path. A pending row may
excuse an RLC net for that alone: OpenSTA must then see exactly the capacitance that the net's
resistors reach from the driver, leave the driver and every sink partially annotated, and read the
file with no other fault.
"""

import re
import shutil
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

from kupole import pending
from kupole.char import liberty
from kupole.kit import Kit
from kupole.nets import cases, spef
from kupole.nets.generate import compare
from kupole.nets.net import NetError
from kupole.spice import BUILD, ROOT

DRIVER = "INVx8_ASAP7_75t_R"
RECEIVER = "kupole_sink"
SCRIPT = ROOT / "sta" / "read_spef.tcl"
LIBERTY = BUILD / "lib" / "tt" / "kupole_R_tt.lib"
FOLDER = BUILD / "check" / "read"
PREFIX = "kupole-check:read:"
# OpenSTA holds parasitics in single precision
CAPACITANCE_TOLERANCE = 1e-6
DROPPED_INDUCTORS = "drops the *INDUC entries"


class ReadError(RuntimeError):
    pass


def wrapper(name, sinks, generator):
    lines = [f"// {generator}", f"module {name} (in);", "  input in;", f"  wire {name};",
             f"  {DRIVER} drv (.A(in), .Y({name}));"]
    lines += [f"  {RECEIVER} snk{number} (.A({name}));" for number in range(1, sinks + 1)]
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def receiver_liberty(path, header, generator):
    """A library of one cell, kupole_sink, with one input pin A of zero capacitance."""
    lines = liberty.header_lines(RECEIVER, header, [], generator,
                                 "a receiver of zero input capacitance for nets whose SPEF holds the sink load")
    lines += [f"  cell ({RECEIVER}) {{", "    area : 0;",
              "    pin (A) {", "      direction : input;", "      capacitance : 0;", "    }", "  }", "}"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


@dataclass
class Report:
    """What OpenSTA printed of one net, as read_spef.tcl asks for it."""

    unannotated: list = field(default_factory=list)
    partial: list = field(default_factory=list)
    net: str = None
    figures: dict = field(default_factory=dict)
    drivers: list = field(default_factory=list)
    loads: list = field(default_factory=list)
    finished: bool = False
    unparsed: list = field(default_factory=list)


FIGURE = re.compile(r" (Pin capacitance|Wire capacitance|Total capacitance|Number of drivers|"
                    r"Number of loads|Number of pins): (\S+)")
PIN = re.compile(r" (\S+) (input|output|bidirect) \((\S+)\)")


def parse(lines):
    report, section = Report(), None
    for line in lines:
        found = re.fullmatch(r"Found (\d+) (unannotated|partially unannotated) drivers\.", line)
        if found:
            section = "unannotated" if found.group(2) == "unannotated" else "partial"
        elif section in ("unannotated", "partial") and re.fullmatch(r" {1,2}\S+", line):
            getattr(report, section).append(line.strip())
        elif re.fullmatch(r"Net \S+", line):
            report.net, section = line.split()[1], "net"
        elif section == "net" and FIGURE.fullmatch(line):
            key, value = FIGURE.fullmatch(line).groups()
            report.figures[key] = float(value)
        elif line in ("Driver pins", "Load pins"):
            section = "drivers" if line == "Driver pins" else "loads"
        elif section in ("drivers", "loads") and PIN.fullmatch(line):
            getattr(report, section).append(PIN.fullmatch(line).groups())
        elif line.startswith("kupole: read "):
            report.finished, section = True, None
        elif line.strip():
            report.unparsed.append(line)
    return report


def problems(report, name, sinks, capacitance):
    """Why OpenSTA's reading of a net is not the net; `capacitance` in the Liberty's unit."""
    found = [f"OpenSTA printed: {line}" for line in report.unparsed[:3]]
    if not report.finished:
        found.append("read_spef.tcl did not finish")
    if report.unannotated != ["in"]:
        found.append(f"unannotated drivers {report.unannotated}, where only the input port has none")
    if report.partial:
        found.append(f"partially annotated: {' '.join(report.partial)}")
    if report.net != name:
        found.append(f"OpenSTA reported net {report.net}")
    figures = report.figures
    wire = figures.get("Wire capacitance")
    if wire is None or abs(wire - capacitance) > CAPACITANCE_TOLERANCE * capacitance:
        found.append(f"OpenSTA sees {wire} of the net's {capacitance:.6g} in wire capacitance")
    if figures.get("Pin capacitance") != 0:
        found.append(f"pin capacitance {figures.get('Pin capacitance')} added to the SPEF load")
    if report.drivers != [("drv/Y", "output", DRIVER)]:
        found.append(f"driver pins {report.drivers}")
    expected = sorted((f"snk{k}/A", "input", RECEIVER) for k in range(1, sinks + 1))
    if sorted(report.loads) != expected or figures.get("Number of loads") != sinks:
        found.append(f"load pins {report.loads}")
    return found


def run_script(sta, script, folder):
    """OpenSTA's run of one Tcl script, its output and errors merged."""
    return subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)


def read_net(sta, liberty_path, receiver, folder, net_name, spef_path, sinks):
    verilog = folder / f"{net_name}.v"
    verilog.write_text(wrapper(net_name, sinks, f"written by kupole check read for {spef_path.name}"))
    script = folder / f"{net_name}.tcl"
    script.write_text(f"source {{{SCRIPT}}}\n"
                      f"kupole_read_spef {{{liberty_path}}} {{{receiver}}} {{{verilog}}} {net_name} "
                      f"{{{spef_path}}}\n")
    run = run_script(sta, script, folder)
    (folder / f"{net_name}.log").write_text(run.stdout)
    report = parse(run.stdout.splitlines())
    if run.returncode != 0:
        report.unparsed.insert(0, f"exit status {run.returncode}")
    return report


def check_read(liberty_path=LIBERTY, case_list=cases.CASE_LIST, pending_path=pending.PENDING):
    """Status and one line per net; a net that fails stands on the pending list or fails."""
    sta = shutil.which("sta")
    if sta is None:
        raise ReadError("OpenSTA (sta) is not on PATH")
    liberty_path = Path(liberty_path).resolve()
    if not liberty_path.exists():
        raise ReadError(f"missing Liberty {liberty_path}: characterise first (make)")
    kit = Kit()
    header = kit.header(DRIVER)
    unit = liberty.Units(header).capacitance
    if FOLDER.exists():
        shutil.rmtree(FOLDER)
    FOLDER.mkdir(parents=True)
    receiver = receiver_liberty(FOLDER / f"{RECEIVER}.lib", header,
                                "written by kupole check read (kupole/sta.py)")
    nets, _ = cases.read(case_list, kit)
    failures = {}
    for net in nets:
        spef_path = Path(case_list).parent / f"{net.name}.spef"
        elements = net.parasitics()
        try:
            differences = compare(elements, spef.read(spef_path), str(spef_path))
        except NetError as error:
            differences = [str(error)]
        if differences:
            failures[net.name] = "not read into OpenSTA: " + "; ".join(differences[:3])
            continue
        sinks = len(net.loads)
        report = read_net(sta, liberty_path, receiver, FOLDER, net.name, spef_path, sinks)
        found = problems(report, net.name, sinks, net.total_capacitance / unit)
        if found and dropped_inductors(report, elements, unit):
            failures[net.name] = pending.Miss("; ".join(found), DROPPED_INDUCTORS)
        elif found:
            failures[net.name] = "; ".join(found)
    return pending.judge(PREFIX, [net.name for net in nets], failures, pending_path)


def dropped_inductors(report, elements, unit):
    """Whether OpenSTA read the net as it would with its inductors dropped, and with no other fault."""
    if not elements.inductors:
        return False
    reached = spef.connected(elements.root, elements.resistors)
    resistive = sum(value for node, value in elements.capacitors if node in reached)
    partial = [pin.replace(":", "/") for pin in (elements.root, *elements.sinks)]
    return report.partial == partial and not problems(replace(report, partial=[]), elements.name,
                                                      len(elements.sinks), resistive / unit)
