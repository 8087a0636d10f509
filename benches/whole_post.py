"""Carrier, count error and LO swing of one whole-circuit run (benches/whole.py)."""

import numpy as np

from measure import MeasureError
from measure.envelope import envelope
from measure.freq import crossings, frequency
from measure.wave import column, read_wrdata, strictly_increasing

DIVIDE = 8


def first(values, what):
    if len(values) == 0:
        raise MeasureError(f"no {what}")
    return float(values[0])


def figures(path):
    """Summary line and figures of one run's whole.data."""
    columns = strictly_increasing(read_wrdata(path))
    time = column(columns, "time")
    lo = column(columns, "lo")
    gate = column(columns, "v(a_gate)")
    done = column(columns, "v(a_done)")
    passed = column(columns, "v(a_pass)")
    count = column(columns, "count")

    # Gate edges and result
    gate_open = first(crossings(time, gate, 0.5, "rise"), "gate opening")
    gate_close = first([t for t in crossings(time, gate, 0.5, "fall") if t > gate_open], "gate closing")
    t_done = first(crossings(time, done, 0.5, "rise"), "DONE edge")
    index = np.searchsorted(time, t_done)
    result = count[min(index + 1, len(count) - 1)]
    if abs(result - round(result)) > 0.01:
        raise MeasureError(f"COUNT reads {result:g} at DONE, not a whole number")
    result = round(result)
    t_gate = gate_close - gate_open

    # Carrier between the gate edges
    carrier = frequency(time, lo, gate_open, gate_close)
    expected = carrier * t_gate / DIVIDE

    # LO swing over the gate
    mids, swings = envelope(time, lo)
    inside = swings[(mids > gate_open) & (mids < gate_close)]
    if len(inside) < 10:
        raise MeasureError("fewer than ten LO periods inside the gate")

    summary = (f"COUNT {result}, PASS {int(passed[-1] > 0.5)}, gate {t_gate * 1e9:.3f} ns, "
               f"expected count {expected:.3f}")
    return summary, {"f_ghz": f"{carrier / 1e9:.5f}",
                     "count_error": f"{abs(result - expected):.4f}",
                     "swing_mvpp": f"{inside.min() * 1e3:.1f}"}

