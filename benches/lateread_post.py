"""Carrier at the coverage bench's read after a carry step, and 300 ns later."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from coverage_post import GUARD, LOW_HALF, LOW_SETTLE  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.freq import frequency  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402

STEP = 40e-9
LATER = 300e-9


def reads(path):
    waves = read_wrdata(path)
    t = column(waves, "time")
    tank = column(waves, "tank")
    early = (STEP + LOW_SETTLE, STEP + LOW_HALF - GUARD)
    late = (early[0] + LATER, early[1] + LATER)
    if t[-1] < late[1]:
        raise MeasureError(f"{path} ends at {t[-1] * 1e9:.1f} ns, before the late read")
    before = frequency(t, tank, STEP - (LOW_HALF - LOW_SETTLE), STEP - GUARD)
    return before, frequency(t, tank, *early), frequency(t, tank, *late)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    shifts = []
    try:
        for name, label in (("up", "31 to 32"), ("down", "32 to 31")):
            before, early, late = reads(os.path.join(folder, f"lateread_{name}.data"))
            print(f"{label}: {before / 1e9:.5f} GHz before, {early / 1e9:.5f} GHz at the coverage read, "
                  f"{late / 1e9:.5f} GHz 300 ns later")
            shifts.append(late - early)
    except MeasureError as error:
        print(f"lateread failed: {error}")
        return 1
    print(f"late_shift_mhz = {max(shifts, key=abs) / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
