"""Tank capacitance from carrier frequencies and admittances."""

import math

import numpy as np

from . import MeasureError


def capacitance(inductance, frequency):
    """Capacitance that resonates with the inductance at the frequency."""
    if not (inductance > 0 and frequency > 0 and math.isfinite(inductance) and math.isfinite(frequency)):
        raise MeasureError(f"bad inductance {inductance!r} or frequency {frequency!r}")
    return 1.0 / ((2 * math.pi * frequency) ** 2 * inductance)


def varactor_fit(inductance, carriers, v_mid):
    """Tank capacitance as c0 + c1 (V - v_mid) + c2 (V - v_mid)^2 through three carriers.

    carriers maps the control voltage to the carrier frequency. Returns
    (c0, c1, c2).
    """
    points = sorted(dict(carriers).items())
    if len(points) != 3:
        raise MeasureError(f"{len(points)} control points; the fit takes three")
    controls = np.array([float(control) for control, _ in points]) - v_mid
    if np.min(np.diff(controls)) < 1e-3:
        raise MeasureError("control points must differ")
    values = np.array([capacitance(inductance, float(f)) for _, f in points])
    curve, slope, fixed = np.polyfit(controls, values, 2)
    return float(fixed), float(slope), float(curve)


def bit_steps(by_code, bits):
    """Capacitance step of each bit, from capacitances at code 0 and at each bit alone."""
    table = dict(by_code)
    steps = []
    for bit in range(bits):
        if 0 not in table or (1 << bit) not in table:
            raise MeasureError(f"codes 0 and {1 << bit} are needed for bit {bit}")
        step = float(table[1 << bit]) - float(table[0])
        if not (math.isfinite(step) and step > 0):
            raise MeasureError(f"bit {bit} steps the capacitance by {step!r}")
        steps.append(step)
    return steps
