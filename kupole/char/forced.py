"""The output current with the output held by a voltage source, at an operating point."""

import numpy as np

from kupole.char.decks import common_fields, side_sources, template
from kupole.measure import MeasureError
from kupole.spice import OPERATING_POINT_METHODS, NoOperatingPoint, SpiceError, Sweep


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


# the forced source reaches its level at this share of the lead-in, then holds it until the input edge;
# on its way it passes a level this share of VDD toward mid-rail, since a source held flat from the
# operating point stalls ngspice's step control at some levels (NAND2x1p5_R A falling at 5 ps, its output
# held at VDD, ran over 600 s)
LEAD = 60e-12
RAMP_END = 0.5
DETOUR = 0.1
# the held source meets the output through a switch that closes within this share of the lead-in, while
# the source stands at the output's own level: with the output held from the start, no method finds
# BUFx4_L's operating point with A low (listed), while with it free gmin stepping does
CLOSING = 0.15
SWITCH_ON = 1e-3
SWITCH_OFF = 1e12
# a run of more samples than this stalled
MOST_SAMPLES = 20000
STALL_STEP = 0.8
TOO_SMALL = "Timestep too small"
# samples over the input ramp in equal steps; after it, times from its end growing by GROWTH
RAMP_SAMPLES = 161
FIRST_AFTER = 0.1e-12
GROWTH = 1.25
SETTLE = 60e-12
STEPS_PER_RAMP = 40
STOP_DOUBLINGS = 3
# the current is settled when its last fifth moves by less than this share of its swing
SETTLED = 2e-3


# the held levels reach this share of VDD beyond each rail: at -0.15 and 1.15 VDD, the transistor-level
# NAND2x1p5_R at 5 ps into 0.184 fF passed both, at -0.112 V with B falling and 0.811 V with B rising
BEYOND = 0.25
LEVELS = 31


def level_grid(vdd, count=LEVELS):
    """`count` levels from -0.25 VDD to 1.25 VDD."""
    return [float(value) for value in np.linspace(-BEYOND * vdd, (1 + BEYOND) * vdd, count)]


def scaled_axis(ramp, stop):
    """Times (s) from the input's start: the ramp in equal shares, then a geometric run to `stop`."""
    during = np.linspace(0.0, ramp, RAMP_SAMPLES)
    after = []
    delta = FIRST_AFTER
    while ramp + delta < stop:
        after.append(ramp + delta)
        delta *= GROWTH
    return np.concatenate((during, after, [stop]))


def driver_sweep(kit, cell, function, header, table, own, slews, levels):
    """One deck of the table's arc with its output held: each point is a slew (s) and a level (V); the
    held output starts at `own`, the free output's level before the edge."""
    vdd = header.vdd
    fractions = header.fractions()
    rising_in = table.input_edge == "rise"
    ramp_share = (fractions["slew_upper_rise" if rising_in else "slew_upper_fall"]
                  - fractions["slew_lower_rise" if rising_in else "slew_lower_fall"]) / fractions["slew_derate"]
    deck = template("forced.sp").format(
        **common_fields(kit, cell, function, header), pin=table.pin, input_edge=table.input_edge,
        side=",".join(f"{pin}={int(value)}" for pin, value in table.side) or "none",
        slew=f"{slews[0]:.6g}", level=f"{levels[0]:.6g}", own=f"{own:.9g}", lead=f"{LEAD:.6g}",
        detour=f"{own + DETOUR * vdd * (1 if own < vdd / 2 else -1):.9g}",
        ramp_share=f"{ramp_share:.6g}", ramp_end=f"{RAMP_END:g}", closing=f"{CLOSING:g}",
        on=f"{SWITCH_ON:g}", off=f"{SWITCH_OFF:g}",
        v_start=f"{0 if rising_in else vdd:g}", v_end=f"{vdd if rising_in else 0:g}",
        side_sources=side_sources(table.side, vdd))
    points = [{"slew": float(slew), "level": float(level), "lead": LEAD}
              for slew in slews for level in levels]
    context = {"ramp_share": ramp_share, "input_node": f"v({table.pin})"}
    return Sweep(f"{cell} {table.name} output forced", deck, "kupole.char.forced:driver_point", points, context)


def driver_point(spice, point, context):
    """The current that the cell delivers into its held output, sampled from the input edge's start until it
    has settled, and its drift over the lead-in's last quarter."""
    ramp = point["slew"] / context["ramp_share"]
    lead = point["lead"]
    stop = lead + ramp + max(SETTLE, ramp)
    step = min(ramp, lead) / STEPS_PER_RAMP
    finer = False
    for runs in range(1, STOP_DOUBLINGS + 2):
        spice.command("destroy all", context["name"])
        try:
            _, method = spice.analysis(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", context["name"])
        except SpiceError as error:
            # the step control can fail at the last time point (BUFx4_SL A falling, held at 1.05 VDD, at
            # 192.5 ps); the run with the next stop time does not
            if TOO_SMALL not in str(error) or runs > STOP_DOUBLINGS:
                raise
            stop = lead + 2 * (stop - lead)
            continue
        time = spice.vector("time")
        current = spice.vector("i(vforce)")
        if len(time) > MOST_SAMPLES:
            # the stall comes at some step limits: NAND2x1p5_SL A falling at 10 ps, held at -0.25 VDD, took
            # 23984 samples and 579 at four fifths of the step
            if finer or runs > STOP_DOUBLINGS:
                raise MeasureError(f"the run took {len(time)} samples, more than {MOST_SAMPLES}: ngspice's step "
                                   "control stalled, at its step limit and at four fifths of it")
            finer = True
            step *= STALL_STEP
            continue
        if not np.all(np.isfinite(current)):
            raise MeasureError("the held output's current is not finite")
        tail = time >= stop - 0.2 * (stop - lead - ramp)
        swing = np.ptp(current[time >= lead])
        if np.ptp(current[tail]) <= SETTLED * max(swing, 1e-12):
            break
        if runs > STOP_DOUBLINGS:
            raise MeasureError(f"the held output's current still moves by {np.ptp(current[tail]):.4g} A "
                               f"over the last fifth of {stop:.6g} s, after {STOP_DOUBLINGS} doublings")
        stop = lead + 2 * (stop - lead)
    times = scaled_axis(ramp, stop - lead)
    sampled = np.interp(times + lead, time, current)
    before = time[(time >= lead * (RAMP_END + 1) / 2) & (time <= lead)]
    drift = np.ptp(np.interp(before, time, current)) if len(before) else 0.0
    return {"time": [float(value) for value in times], "current": [float(value) for value in sampled],
            "drift": float(drift), "samples": int(len(time)), "runs": runs, "operating_point": method}


def capacitance_sweep(kit, cell, function, header, state, levels, frequency=1e9):
    """The small-signal capacitance of the output held at each of `levels` (V), the inputs at `state`."""
    vdd = header.vdd
    deck = template("output_ac.sp").format(
        **common_fields(kit, cell, function, header), level=f"{levels[0]:.6g}",
        inputs=", ".join(f"{pin}={int(value)}" for pin, value in state.items()),
        input_sources="\n".join(f"vin_{pin} {pin} 0 {vdd if value else 0:g}" for pin, value in state.items()))
    return Sweep(f"{cell} output capacitance, inputs {state}", deck, "kupole.char.forced:capacitance_point",
                 [{"level": float(level)} for level in levels], {"frequency": frequency})


def capacitance_point(spice, point, context):
    frequency = context["frequency"]
    spice.command("destroy all", context["name"])
    _, method = spice.analysis(f"ac lin 1 {frequency:.6g} {frequency:.6g}", context["name"])
    current = complex(spice.vector("i(vforce)")[0])
    capacitance = abs(current.imag) / (2 * np.pi * frequency)
    if not np.isfinite(capacitance):
        raise MeasureError("the output's small-signal capacitance is not finite")
    return {"capacitance": float(capacitance), "operating_point": method}
