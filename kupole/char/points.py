"""What a worker does at one table point: run the analyses and measure the waveforms."""

import math

import numpy as np

from kupole.measure import MeasureError, crossing, integral, level, transition

COARSE_STEPS = 200
STOP_DOUBLINGS = 8


def _run(spice, command, names, context):
    spice.command("destroy all", context)
    spice.command(command, context)
    return {name: spice.vector(name) for name in names}


def _edge(waves, context, fraction):
    return crossing(waves["time"], waves[context["output_node"]],
                    level(fraction, context["output_rising"], 0.0, context["vdd"]),
                    context["output_rising"], context["start"])


def arc_point(spice, point, context):
    """Delay, slew, ECSM crossings, internal energy and input charge of one transient.

    A coarse pass finds when the output settles; the measured pass then limits its step to a
    fixed share of the output transition and stops a quarter of the settling time later.
    """
    vdd = context["vdd"]
    start = context["start"]
    input_end = start + point["slew"] / context["ramp_share"]
    names = ["time", context["input_node"], context["output_node"], "i(vdd)", "i(vin)"]
    last = context["ecsm_fractions"][-1]
    stop = input_end + context["settle_guess"] + context["resistance_guess"] * point["cload"]
    for _ in range(STOP_DOUBLINGS):
        step = stop / COARSE_STEPS
        waves = _run(spice, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", names, context["name"])
        try:
            settled = _edge(waves, context, last)
            break
        except MeasureError:
            stop *= 2
    else:
        raise MeasureError(f"the output does not reach {last} of its swing within {stop / 2:.6g} s")
    coarse_stop = stop
    lower = _edge(waves, context, context["slew_lower"])
    upper = _edge(waves, context, context["slew_upper"])
    step = min((upper - lower) / context["steps_per_transition"], stop / COARSE_STEPS)
    input_middle = start + 0.5 * point["slew"] / context["ramp_share"]
    stop = max(input_end, settled + 0.25 * (settled - input_middle)) + 2 * step
    waves = _run(spice, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", names, context["name"])

    time = waves["time"]
    vin = waves[context["input_node"]]
    vout = waves[context["output_node"]]
    input_rising = context["input_rising"]
    output_rising = context["output_rising"]
    t_in = crossing(time, vin, level(context["input_threshold"], input_rising, 0.0, vdd), input_rising)
    t_out = crossing(time, vout, level(context["output_threshold"], output_rising, 0.0, vdd),
                     output_rising, start)
    slew = transition(time, vout, context["slew_lower"], context["slew_upper"], output_rising,
                      0.0, vdd, context["slew_derate"], start)
    crossings = [crossing(time, vout, level(fraction, output_rising, 0.0, vdd), output_rising, start)
                 - t_in for fraction in context["ecsm_fractions"]]

    supply = -vdd * waves["i(vdd)"]
    charge = -integral(time, waves["i(vin)"])
    return {
        "delay": t_out - t_in,
        "transition": slew,
        "crossings": crossings,
        "supply_energy": integral(time, supply),
        "input_time": t_in,
        "charge": charge if input_rising else -charge,
        "stop": float(time[-1]),
        "step": step,
        "coarse_stop": coarse_stop,
        "samples": int(len(time)),
    }


def leakage_point(spice, point, context):
    """Supply power and output level at one input state, from an operating point."""
    waves = _run(spice, "op", ["i(vdd)", context["output_node"]], context["name"])
    output = float(waves[context["output_node"]][0])
    expected = context["vdd"] if point_output(point, context) else 0.0
    if abs(output - expected) > 0.1 * context["vdd"]:
        raise MeasureError(f"output at {output:.4g} V where the function gives {expected:.4g} V")
    return {"power": float(-context["vdd"] * waves["i(vdd)"][0]), "output": output}


def point_output(point, context):
    for state, value in context["outputs"]:
        if all(abs(point[name] - voltage) < 1e-9 for name, voltage in state):
            return value
    raise MeasureError(f"no function value for the input state {point}")


def pin_ac_point(spice, point, context):
    """Small-signal capacitance of an input pin at its DC level."""
    frequency = context["frequency"]
    waves = _run(spice, f"ac lin 1 {frequency:.6g} {frequency:.6g}", ["i(vin)"], context["name"])
    current = complex(waves["i(vin)"][0])
    capacitance = -current.imag / (2 * math.pi * frequency)
    if not np.isfinite(capacitance):
        raise MeasureError("the small-signal capacitance is not finite")
    return {"capacitance": capacitance}
