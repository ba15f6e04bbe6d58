"""The output current with the output held by a voltage source, at an operating point."""

import numpy as np

from kupole.char.decks import common_fields, template
from kupole.measure import MeasureError
from kupole.spice import OPERATING_POINT_METHODS, NoOperatingPoint, Sweep


def forced_sweep(kit, cell, function, header, state, levels):
    """One deck of the cell with its inputs at `state` ({pin: bool}) and its output held at each of
    `levels` (V) in turn."""
    vdd = header.vdd
    sources = "\n".join(f"vin_{pin} {pin} 0 {vdd if value else 0:g}" for pin, value in state.items())
    deck = template("forced_dc.sp").format(
        **common_fields(kit, cell, function, header), level=f"{levels[0]:.9g}",
        inputs=", ".join(f"{pin}={int(value)}" for pin, value in state.items()), input_sources=sources)
    return Sweep(f"{cell} output forced, inputs {state}", deck, "kupole.char.forced:forced_point",
                 [{"level": float(level)} for level in levels])


def forced_point(spice, point, context):
    """The current into the cell's output, in A, at the operating point."""
    spice.command("destroy all", context["name"])
    _, method = spice.analysis("op", context["name"])
    current = float(spice.vector("i(vforce)")[0])
    if not np.isfinite(current):
        raise MeasureError("the forced output's current is not finite")
    # ngspice counts a source's current from its positive node through the source
    return {"current": -current, "operating_point": method}


def method_survey(spice, point, context):
    """Every node voltage of the operating point by each method that finds it, and why each other
    method found none."""
    found, failures = {}, {}
    for method, setting in OPERATING_POINT_METHODS:
        spice.command("destroy all", context["name"])
        try:
            spice.attempt("op", setting, context["name"])
        except NoOperatingPoint as error:
            failures[method] = str(error)
            continue
        found[method] = {name: float(spice.vector(name)[0].real) for name in spice.plot_vectors()
                         if "#" not in name and not name.startswith("i(")}
    return {"voltages": found, "failures": failures}
