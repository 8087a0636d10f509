"""Band gap and code overlap from the coverage transient."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure import MeasureError  # noqa: E402
from measure.coverage import fill_codes, gap_overlap  # noqa: E402
from measure.envelope import growth  # noqa: E402
from measure.freq import drift, frequency  # noqa: E402
from measure.wave import column, read_wrdata  # noqa: E402

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 55, 56, 59, 60, 61, 62, 63]
# Stretch each band must cover: band 1 with BAND low, band 2 with it high
BANDS = {0: (5.10e9, 5.40e9), 1: (5.42e9, 5.90e9)}
# band 1's, for the model and the sweep records
BAND = BANDS[0]

# Schedule of the deck: a lead, then each code for one period, VTUNE low for
# the first half and high for the second. The reads start once the plates
# that a code turns off have settled, and once the envelope has followed a
# VTUNE step.
LEAD = 30e-9
LOW_HALF = 5.5e-9
HIGH_HALF = 3.0e-9
PERIOD = LOW_HALF + HIGH_HALF
LOW_SETTLE = 3.5e-9
HIGH_SETTLE = 1.2e-9
GUARD = 0.05e-9

# A read is refused if the carrier moves by more than this between the
# halves of its window, or the envelope by more than this share across it.
DRIFT_LIMIT = 1e6
GROWTH_LIMIT = 0.05


def windows(count=len(CODES), lead=LEAD, low_half=LOW_HALF, high_half=HIGH_HALF,
            low_settle=LOW_SETTLE, high_settle=HIGH_SETTLE):
    """Start and stop of each read, in the deck's order."""
    reads = []
    for index in range(count):
        start = lead + index * (low_half + high_half)
        reads.append((start + low_settle, start + low_half - GUARD))
        reads.append((start + low_half + high_settle, start + low_half + high_half - GUARD))
    return reads


def level_at(t, v, when):
    index = min(max(int(t.searchsorted(when)), 0), len(t) - 1)
    return v[index]


def segments(waves, vdd, reads):
    """Code, control, frequency, drift and envelope growth of each read, from the pins."""
    t = column(waves, "time")
    tank = column(waves, "tank")
    tune = column(waves, "tune")
    bits = [column(waves, f"bit{k}") for k in range(6)]
    if t[-1] < reads[-1][1]:
        raise MeasureError(f"transient ends at {t[-1] * 1e9:.1f} ns, before the last read")
    rows = []
    for start, stop in reads:
        middle = 0.5 * (start + stop)
        code = sum(1 << k for k, bit in enumerate(bits) if level_at(t, bit, middle) > 0.5 * vdd)
        control = level_at(t, tune, middle)
        rows.append((code, control, frequency(t, tank, start, stop), drift(t, tank, start, stop),
                     growth(t, tank, start, stop)))
    return rows


def unsettled(rows):
    """Reads whose carrier or envelope still moves."""
    return [(code, control, shift, change) for code, control, _, shift, change in rows
            if abs(shift) > DRIFT_LIMIT or abs(change) > GROWTH_LIMIT]


def code_ranges(rows, codes=CODES):
    ranges = {}
    for code, control, freq, _, _ in rows:
        ends = ranges.setdefault(code, {})
        end = "low" if control < 0.6 else "high"
        if end in ends:
            raise MeasureError(f"code {code} measured twice at the {end} end of the control")
        ends[end] = freq
    if sorted(ranges) != sorted(codes):
        raise MeasureError(f"codes read back {sorted(ranges)}, expected {sorted(codes)}")
    for code, ends in ranges.items():
        if len(ends) != 2:
            raise MeasureError(f"code {code} measured at one end of the control only")
    return {code: (ends["low"], ends["high"]) for code, ends in ranges.items()}


def settled_rows(path, vdd, reads):
    """Rows of every read, printed, or an error naming each unsettled one."""
    rows = segments(read_wrdata(path), vdd, reads)
    for code, control, freq, shift, change in rows:
        print(f"code {code:2d} at {control:.2f} V: {freq / 1e9:.4f} GHz, "
              f"drift {shift / 1e6:+.2f} MHz, envelope {100 * change:+.1f}%")
    late = unsettled(rows)
    if late:
        listed = ", ".join(f"code {code} at {control:.1f} V ({shift / 1e6:+.1f} MHz, {100 * change:+.1f}%)"
                           for code, control, shift, change in late)
        raise MeasureError(f"unsettled reads, over {DRIFT_LIMIT / 1e6:g} MHz of drift or "
                           f"{100 * GROWTH_LIMIT:g}% of envelope change: {listed}")
    return rows


RANGE_HEADER = "code,low_hz,high_hz"


def write_ranges(path, ranges):
    with open(path, "w") as handle:
        handle.write(RANGE_HEADER + "\n")
        for code in sorted(ranges):
            handle.write(f"{code},{ranges[code][0]:.6e},{ranges[code][1]:.6e}\n")


def read_ranges(path):
    """{code: (low, high)} in Hz from a table that write_ranges wrote."""
    ranges = {}
    with open(path) as handle:
        if handle.readline().strip() != RANGE_HEADER:
            raise MeasureError(f"{path}: not a range table")
        for line in handle:
            code, low, high = line.split(",")
            if int(code) in ranges:
                raise MeasureError(f"{path}: code {code} read twice")
            ranges[int(code)] = (float(low), float(high))
    return ranges


def band_from(text):
    """The deck's BAND parameter, 0 or 1; the deck's default when signoff sets none."""
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"BAND parameter {text!r} is not a number") from None
    if value not in BANDS:
        raise MeasureError(f"BAND parameter {text!r} is neither 0 nor 1")
    return int(value)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        band = band_from(os.environ.get("SIGNOFF_BAND"))
        rows = settled_rows(os.path.join(folder, "coverage.data"), vdd, windows())
        ranges = code_ranges(rows)
        _, least, pair = gap_overlap(ranges, *BANDS[band])
        filled, residual = fill_codes(ranges)
        widest, _, _ = gap_overlap(filled, *BANDS[band])
        write_ranges(os.path.join(folder, "coverage_ranges.csv"), filled)
    except MeasureError as error:
        print(f"coverage failed: {error}")
        return 1
    low = min(min(ends) for ends in ranges.values())
    high = max(max(ends) for ends in ranges.values())
    print(f"band {band + 1}, {BANDS[band][0] / 1e9:.2f} to {BANDS[band][1] / 1e9:.2f} GHz: codes reach "
          f"{low / 1e9:.3f} to {high / 1e9:.3f} GHz; least overlap at codes {pair[0]}-{pair[1]}")
    print(f"unmeasured codes from the bit fit, {residual / 1e6:.2f} MHz from the measured codes before correction")
    print(f"gap_mhz = {widest / 1e6:.3f}")
    print(f"overlap_min_pct = {least:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
