"""Envelope and carrier through each change of BAND."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from coverage_post import DRIFT_LIMIT, PERIOD  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.envelope import envelope  # noqa: E402
from measure.freq import frequency  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402

# Schedule of the deck: BAND rises after the lead and falls one hold later
LEAD = 40e-9
HOLD = 40e-9
FLIPS = ((LEAD, "to_band2"), (LEAD + HOLD, "to_band1"))

# Each band's settled carrier is read over the last part of its hold. The
# carrier one coverage segment after a change is read over the segment's end,
# and must lie within the coverage bench's drift limit of the settled one.
SETTLED_SPAN = 10e-9
SEGMENT_READ = 2e-9
GUARD = 0.2e-9


def change(t, tank, flip, next_flip):
    """Least envelope while the band changes, and the carrier one segment on against the settled one."""
    mids, swings = envelope(t, tank)
    before = swings[(mids >= flip - SETTLED_SPAN) & (mids < flip - GUARD)]
    during = swings[(mids >= flip) & (mids <= flip + PERIOD)]
    if len(before) < 3 or len(during) < 3:
        raise MeasureError(f"too few periods around the change at {flip * 1e9:.1f} ns")
    least = float(during.min() / np.median(before))
    early = frequency(t, tank, flip + PERIOD - SEGMENT_READ, flip + PERIOD)
    settled = frequency(t, tank, next_flip - SETTLED_SPAN, next_flip - GUARD)
    return least, early, settled


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        waves = read_wrdata(os.path.join(folder, "bandflip.data"))
        t = column(waves, "time")
        tank = column(waves, "tank")
        end = LEAD + 2 * HOLD
        if t[-1] < end - GUARD:
            raise MeasureError(f"transient ends at {t[-1] * 1e9:.1f} ns, before {end * 1e9:.1f} ns")
        first = frequency(t, tank, LEAD - SETTLED_SPAN, LEAD - GUARD)
        results = {}
        for index, (flip, name) in enumerate(FLIPS):
            next_flip = FLIPS[index + 1][0] if index + 1 < len(FLIPS) else end
            results[name] = change(t, tank, flip, next_flip)
    except MeasureError as error:
        print(f"bandflip failed: {error}")
        return 1

    settled_band2 = results["to_band2"][2]
    settled_band1 = results["to_band1"][2]
    print(f"band 1 before: {first / 1e9:.4f} GHz, band 2: {settled_band2 / 1e9:.4f} GHz, "
          f"band 1 after: {settled_band1 / 1e9:.4f} GHz")
    worst = 0.0
    for name, (least, early, settled) in results.items():
        shift = (early - settled) / 1e6
        worst = max(worst, abs(shift))
        print(f"{name}_least_envelope_pct = {100 * least:.1f}")
        print(f"{name}_segment_shift_mhz = {shift:.3f}")
    print(f"band_step_mhz = {(settled_band2 - first) / 1e6:.2f}")
    print(f"return_shift_mhz = {(settled_band1 - first) / 1e6:.3f}")
    print(f"settled_in_segment = {int(worst <= DRIFT_LIMIT / 1e6)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
