"""Full sweep of all 64 codes against the coverage bench, code by code, at one corner."""

import glob
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

from coverage_post import BANDS, CODES, read_ranges  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.coverage import gap_overlap  # noqa: E402

MEASURED = set(CODES)


def read_tables(pattern):
    """Ranges of every table that matches, each code from one table only."""
    paths = sorted(glob.glob(pattern, recursive=True))
    if not paths:
        raise MeasureError(f"no range table matches {pattern}")
    ranges = {}
    for path in paths:
        table = read_ranges(path)
        twice = sorted(set(table) & set(ranges))
        if twice:
            raise MeasureError(f"{path}: codes {twice} read twice")
        ranges.update(table)
    return ranges


def main():
    if len(sys.argv) != 4 or sys.argv[1] not in ("1", "2"):
        print("usage: compare_sweep.py BAND COVERAGE_RUN_FOLDER FULLSWEEP_RUN_FOLDER, BAND 1 or 2")
        return 2
    band = BANDS[int(sys.argv[1]) - 1]
    try:
        coverage = read_tables(os.path.join(sys.argv[2], "**", "coverage_ranges.csv"))
        sweep = read_tables(os.path.join(sys.argv[3], "**", "fullsweep_ranges.csv"))
        missing = sorted(set(range(64)) - set(sweep))
        if missing:
            raise MeasureError(f"the full sweep lacks codes {missing}")
        widest, least, pair = gap_overlap(sweep, *band)
    except MeasureError as error:
        print(f"compare failed: {error}")
        return 1

    print("code  sweep low  sweep high (GHz)  coverage less sweep, low  high (MHz)")
    worst = {True: 0.0, False: 0.0}
    for code in range(64):
        low, high = sweep[code]
        delta = [(coverage[code][end] - sweep[code][end]) / 1e6 for end in (0, 1)]
        kind = "measured" if code in MEASURED else "fitted"
        worst[code in MEASURED] = max(worst[code in MEASURED], *(abs(d) for d in delta))
        print(f"{code:4d}  {low / 1e9:9.4f}  {high / 1e9:10.4f}  {delta[0]:+10.2f}  {delta[1]:+8.2f}  {kind}")
    print(f"full sweep, band {sys.argv[1]}: gap {widest / 1e6:.3f} MHz, least overlap {least:.2f}% at codes {pair[0]}-{pair[1]}")
    print(f"largest difference from the coverage bench: {worst[True]:.2f} MHz at measured codes, "
          f"{worst[False]:.2f} MHz at fitted codes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
