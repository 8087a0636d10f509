#!/usr/bin/env python3
"""LO swing at both band ends, in both test modes, and the carrier shift TEST_EN makes."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from coverage_post import band_from  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.envelope import envelope  # noqa: E402
from measure.freq import frequency  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402

# code 63 at slow_hot starts only about 24 ns after the supply ramp
WINDOW = (28e-9, 38e-9)

# Runs the deck makes in each band, as END_MODE: band 2 reads its top alone
RUNS = {0: ("top_on", "top_off", "bottom_off", "bottom_on"), 1: ("top_on",)}
ENDS = ("top", "bottom")
MODES = ("on", "off")


def window(path, span):
    waves = read_wrdata(path)
    t = column(waves, "time")
    lo = column(waves, "lo")
    if t[-1] < span[1] - 1e-12:
        raise MeasureError(f"{path} ends at {t[-1] * 1e9:.2f} ns, before {span[1] * 1e9:.1f} ns")
    mids, swings = envelope(t, lo)
    inside = swings[(mids > span[0]) & (mids < span[1])]
    if len(inside) < 10:
        raise MeasureError(f"{path}: fewer than ten LO periods in {span[0] * 1e9:.0f}-{span[1] * 1e9:.0f} ns")
    return frequency(t, lo, *span), inside.min()


def written(folder):
    """Runs whose waveforms the deck wrote, as END_MODE."""
    return sorted(name[len("buffer_"):-len(".data")] for name in os.listdir(folder)
                  if name.startswith("buffer_") and name.endswith(".data"))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    band = band_from(os.environ.get("SIGNOFF_BAND"))

    # The deck picks its runs from the same parameter; any other set means the two disagree
    runs = written(folder)
    if runs != sorted(RUNS[band]):
        raise MeasureError(f"band {band + 1} needs runs {', '.join(sorted(RUNS[band]))}, "
                           f"the deck wrote {', '.join(runs) or 'none'}")
    reads = {run: window(os.path.join(folder, f"buffer_{run}.data"), WINDOW) for run in RUNS[band]}

    for end in ENDS:
        modes = [f"{reads[f'{end}_{mode}'][0] / 1e9:.4f} GHz {reads[f'{end}_{mode}'][1] * 1e3:.0f} mVpp "
                 f"test {mode}" for mode in MODES if f"{end}_{mode}" in reads]
        if modes:
            print(f"buffer band {band + 1} {end}: {', '.join(modes)}")
    for mode in MODES:
        swings = [swing for run, (_, swing) in reads.items() if run.endswith(f"_{mode}")]
        if swings:
            print(f"swing_test_{mode}_mvpp = {min(swings) * 1e3:.1f}")
    print(f"swing_mvpp = {min(swing for _, swing in reads.values()) * 1e3:.1f}")

    # carrier shift between the modes, at each end where both ran
    shifts = [reads[f"{end}_on"][0] - reads[f"{end}_off"][0] for end in ENDS
              if f"{end}_on" in reads and f"{end}_off" in reads]
    if shifts:
        print(f"test_shift_mhz = {max(shifts, key=abs) / 1e6:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, OSError) as error:
        print(f"buffer: failure: {error}")
        sys.exit(1)
