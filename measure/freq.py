"""Frequency from interpolated zero crossings."""

import numpy as np

from . import MeasureError


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if len(t) < 2:
        raise MeasureError("fewer than two samples")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time is not strictly increasing")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, linearly interpolated between samples."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0 = v[index]
    v1 = v[index + 1]
    share = (level - v0) / (v1 - v0)
    return t[index] + share * (t[index + 1] - t[index])


def frequency(t, v, t_start, t_stop, level=0.0):
    """Mean frequency over whole periods between t_start and t_stop."""
    if t_stop <= t_start:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is empty")
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising crossings between {t_start:g} and {t_stop:g} s; no oscillation")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def drift(t, v, t_start, t_stop, level=0.0):
    """Frequency over the second half of a window less that over its first half."""
    middle = 0.5 * (t_start + t_stop)
    return frequency(t, v, middle, t_stop, level) - frequency(t, v, t_start, middle, level)
