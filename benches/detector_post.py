#!/usr/bin/env python3
"""LO swing and clk_div state at each step of the detector sweep."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError
from measure.envelope import envelope
from measure.freq import crossings
from measure.wave import column, read_wrdata, strictly_increasing

DIVIDE = 8
TOLERANCE = 0.005

# The bands at clk_div, 5.15 to 5.35 and 5.47 to 5.85 GHz over 8
BANDS = ((5.15e9 / DIVIDE, 5.35e9 / DIVIDE), (5.47e9 / DIVIDE, 5.85e9 / DIVIDE))

# A step is a plateau of AMP at least this long, read over its last part
SHORTEST_STEP = 5e-9
READ_WINDOW = 8e-9
STEPS = 26

# Below this the LO crossings are noise, not a carrier to divide
LEAST_LO = 0.02

DIVIDES = "LO / 8"
STATIC = "static"
NEITHER = "neither"


def plateaus(time, amp):
    """Start and end times of the runs of constant drive."""
    level = np.round(amp, 7)
    changes = np.nonzero(np.diff(level) != 0)[0]
    starts = np.concatenate(([0], changes + 1))
    ends = np.concatenate((changes, [len(time) - 1]))
    steps = [(time[s], time[e], float(amp[e])) for s, e in zip(starts, ends)
             if time[e] - time[s] >= SHORTEST_STEP]
    if not steps:
        raise MeasureError("no plateau of the drive found")
    return steps


def state(time, lo, clock, offset, start, stop, vddd):
    """LO swing, offset and clk_div state over one read window."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 100:
        raise MeasureError(f"fewer than 100 samples between {start:g} and {stop:g} s")
    window_time = time[keep]
    window_lo = lo[keep]
    window_clock = clock[keep]
    mean_offset = float(np.mean(offset[keep]))

    edges = crossings(window_time, window_lo, 0.0, "rise")
    if len(edges) < 3 or np.ptp(window_lo) < LEAST_LO:
        swing = float(np.ptp(window_lo))
        f_lo = 0.0
    else:
        _, swings = envelope(window_time, window_lo)
        swing = float(np.median(swings))
        f_lo = (len(edges) - 1) / (edges[-1] - edges[0])

    low, high = float(window_clock.min()), float(window_clock.max())
    if high - low < 0.1 * vddd:
        return swing, mean_offset, STATIC, 0.0
    clock_edges = crossings(window_time, window_clock, 0.5 * vddd, "rise")
    full = low < 0.1 * vddd and high > 0.9 * vddd
    if not full or len(clock_edges) < 4 or f_lo == 0.0:
        return swing, mean_offset, NEITHER, 0.0
    f_clock = (len(clock_edges) - 1) / (clock_edges[-1] - clock_edges[0])
    if abs(f_clock * DIVIDE / f_lo - 1) > TOLERANCE:
        return swing, mean_offset, NEITHER, f_clock
    return swing, mean_offset, DIVIDES, f_clock


def read(path):
    columns = strictly_increasing(read_wrdata(path))
    return (column(columns, "time"), column(columns, "lo"), column(columns, "v(clk_div)"),
            column(columns, "offset"), column(columns, "v(amp)"))


def main(directory=None):
    directory = directory or os.environ.get("SIGNOFF_DIR", ".")
    vddd = os.environ.get("SIGNOFF_VDDD")
    if not vddd:
        raise MeasureError("SIGNOFF_VDDD is not set")
    vddd = float(vddd)

    # Sweep
    time, lo, clock, offset, amp = read(os.path.join(directory, "detector_sweep.data"))
    steps = plateaus(time, amp)
    peak = max(range(len(steps)), key=lambda index: steps[index][2])
    results = []
    for number, (start, stop, drive) in enumerate(steps):
        direction = "rising" if number <= peak else "falling"
        swing, mean_offset, kind, f_clock = state(
            time, lo, clock, offset, max(start, stop - READ_WINDOW), stop, vddd)
        results.append((direction, swing, mean_offset, kind, f_clock))
        reading = f", clk_div {f_clock / 1e6:.2f} MHz" if f_clock else ""
        print(f"detector: step {number:2d} {direction:7s} drive {drive * 1e3:6.1f} mVpp, "
              f"LO {swing * 1e3:6.1f} mVpp, offset {mean_offset * 1e3:6.1f} mV, {kind}{reading}")
    if len(steps) != STEPS:
        raise MeasureError(f"{len(steps)} steps found in the sweep, the deck has {STEPS}")
    stray = [r for r in results if r[3] == NEITHER]
    print(f"stray_steps = {len(stray)}")
    print(f"stray_in_band = {sum(any(low <= r[4] <= high for low, high in BANDS) for r in stray)}")

    # Start-up with an LO present from the supply ramp
    time, lo, clock, offset, amp = read(os.path.join(directory, "detector_start.data"))
    swing, mean_offset, kind, _ = state(time, lo, clock, offset, time[-1] - READ_WINDOW, time[-1], vddd)
    print(f"detector: start-up with LO {swing * 1e3:.1f} mVpp, offset {mean_offset * 1e3:.1f} mV, {kind}")
    print(f"quiet_start_static = {int(results[0][3] == STATIC)}")
    print(f"driven_start_divides = {int(kind == DIVIDES)}")

    # Thresholds: the first step going up without the offset, the first coming down with it
    full = results[0][2]
    if full < 0.1:
        raise MeasureError(f"the offset with no LO is only {full * 1e3:.1f} mV")
    rising = [r for r in results if r[0] == "rising"]
    falling = [r for r in results if r[0] == "falling"]
    release = next((r for r in rising if abs(r[2]) < 0.5 * full), None)
    hold = next((r for r in falling if r[2] > 0.5 * full), None)
    if release is None:
        raise MeasureError("the offset never went on the rising sweep")
    if hold is None:
        raise MeasureError("the offset never came back on the falling sweep")

    # Each half must change state once
    reversals = 0
    for half, first, second in ((rising, STATIC, DIVIDES), (falling, DIVIDES, STATIC)):
        kinds = [r[3] for r in half if r[3] != NEITHER]
        if second in kinds:
            index = kinds.index(second)
            reversals += sum(k != first for k in kinds[:index]) + sum(k != second for k in kinds[index:])

    held = [r[2] for r in results if r[3] == STATIC]
    released = [abs(r[2]) for r in results if r[3] == DIVIDES]

    print(f"reversals = {reversals}")
    print(f"release_mvpp = {release[1] * 1e3:.1f}")
    print(f"hold_mvpp = {hold[1] * 1e3:.1f}")
    if held:
        print(f"offset_held_mv = {min(held) * 1e3:.1f}")
    if released:
        print(f"offset_released_mv = {max(released) * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except MeasureError as error:
        print(f"detector: failure: {error}")
        sys.exit(1)
