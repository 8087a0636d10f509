"""Amplitude envelope and settling time."""

import numpy as np

from . import MeasureError
from .freq import _check, crossings


def envelope(t, v):
    """Peak-to-peak of each period between rising crossings of zero.

    Returns the period mid-times and their peak-to-peak values.
    """
    t, v = _check(t, v)
    edges = crossings(t, v, 0.0, "rise")
    if len(edges) < 2:
        raise MeasureError("fewer than two rising crossings; no envelope")
    bounds = np.searchsorted(t, edges)
    mids = []
    swings = []
    for first, last, start, stop in zip(bounds[:-1], bounds[1:], edges[:-1], edges[1:]):
        segment = v[first:last]
        if len(segment) == 0:
            continue
        mids.append(0.5 * (start + stop))
        swings.append(segment.max() - segment.min())
    return np.array(mids), np.array(swings)


def growth(t, v, t_start, t_stop):
    """Change of the envelope across a window, as a share of its mean.

    A straight line is fitted to the period swings inside the window, so one
    odd period does not decide it. Positive for a growing envelope.
    """
    if t_stop <= t_start:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is empty")
    mids, swings = envelope(t, v)
    keep = (mids >= t_start) & (mids <= t_stop)
    if keep.sum() < 4:
        raise MeasureError(f"{int(keep.sum())} periods between {t_start:g} and {t_stop:g} s; no envelope trend")
    slope, _ = np.polyfit(mids[keep], swings[keep], 1)
    mean = float(swings[keep].mean())
    if mean <= 0:
        raise MeasureError("no swing inside the window")
    return float(slope * (t_stop - t_start) / mean)


def t90(t, v, t_ref, t_stop, final_span=None):
    """Time after t_ref from which the envelope stays at or above 90% of its final value.

    The final value is the median envelope over the last final_span seconds
    before t_stop (default: the last fifth of t_ref to t_stop).
    """
    if t_stop <= t_ref:
        raise MeasureError("t_stop must follow t_ref")
    if final_span is None:
        final_span = 0.2 * (t_stop - t_ref)
    mids, swings = envelope(t, v)
    keep = (mids >= t_ref) & (mids <= t_stop)
    mids, swings = mids[keep], swings[keep]
    tail = swings[mids >= t_stop - final_span]
    if len(tail) < 3:
        raise MeasureError("fewer than three periods in the final span; no final amplitude")
    final = float(np.median(tail))
    low = np.nonzero(swings < 0.9 * final)[0]
    if len(low) == 0:
        return float(mids[0] - t_ref)
    if low[-1] == len(swings) - 1:
        raise MeasureError("envelope below 90% of its final value at the end of the window")
    return float(mids[low[-1] + 1] - t_ref)
