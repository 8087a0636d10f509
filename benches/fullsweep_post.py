"""Ranges of sixteen consecutive codes, each read well after it has settled."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from coverage_post import code_ranges, settled_rows, windows, write_ranges  # noqa: E402
from measure import MeasureError  # noqa: E402

COUNT = 16
LEAD = 30e-9
LOW_HALF = 8e-9
HIGH_HALF = 4e-9
LOW_SETTLE = 5e-9
HIGH_SETTLE = 2e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        reads = windows(COUNT, LEAD, LOW_HALF, HIGH_HALF, LOW_SETTLE, HIGH_SETTLE)
        rows = settled_rows(os.path.join(folder, "fullsweep.data"), vdd, reads)
        first = rows[0][0]
        if first % COUNT:
            raise MeasureError(f"first code read back as {first}, not a multiple of {COUNT}")
        ranges = code_ranges(rows, range(first, first + COUNT))
    except MeasureError as error:
        print(f"fullsweep failed: {error}")
        return 1
    write_ranges(os.path.join(folder, "fullsweep_ranges.csv"), ranges)
    print(f"codes_read = {len(ranges)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
