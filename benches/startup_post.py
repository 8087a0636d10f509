"""Start-up time, TRIM-step dip and envelope ripple from the startup transient."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError  # noqa: E402
from measure.envelope import envelope, growth, t90  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402

RAMP = 0.0
STEP = 80e-9
STOP = 91e-9
BEFORE = 3e-9
TAIL = 4e-9

# The final amplitude is read over the last 5 ns before the TRIM step, and
# must be steady there: a core still growing would otherwise set its own,
# too low, final value and a t90 that looks met.
FINAL = 5e-9
GROWTH_LIMIT = 0.01


def figures(t, tank):
    if t[-1] < STOP - 0.1e-9:
        raise MeasureError(f"transient ends at {t[-1] * 1e9:.1f} ns, before {STOP * 1e9:.0f} ns")
    change = growth(t, tank, STEP - FINAL, STEP)
    if abs(change) > GROWTH_LIMIT:
        raise MeasureError(f"envelope moves {100 * change:+.1f}% over the {FINAL * 1e9:.0f} ns before the TRIM step; "
                           "the core has not settled")
    rise = t90(t, tank, RAMP, STEP, FINAL)
    mids, swings = envelope(t, tank)
    before = swings[(mids > STEP - BEFORE) & (mids < STEP)]
    after = swings[mids > STEP]
    tail = swings[mids > STOP - TAIL]
    if len(before) < 3 or len(after) < 3 or len(tail) < 3:
        raise MeasureError("too few periods around the TRIM step")
    level = float(np.median(before))
    dip = 100.0 * float(after.min()) / level
    ripple = 100.0 * float(tail.max() - tail.min()) / float(np.median(tail))
    return rise, dip, ripple, mids, swings


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_wrdata(os.path.join(folder, "startup.data"))
        rise, dip, ripple, mids, swings = figures(column(waves, "time"), column(waves, "tank"))
    except MeasureError as error:
        print(f"startup failed: {error}")
        return 1
    for start in np.arange(0.0, STOP, 2.5e-9):
        inside = swings[(mids >= start) & (mids < start + 2.5e-9)]
        peak = inside.max() if len(inside) else 0.0
        print(f"{start * 1e9:5.1f} ns: {peak * 1e3:7.1f} mVpp differential")
    print(f"t90_ns = {rise * 1e9:.3f}")
    print(f"trim_dip_pct = {dip:.2f}")
    print(f"ripple_pct = {ripple:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
