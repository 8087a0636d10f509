#!/usr/bin/env python3
"""kultank tuning coverage of both bands, side by side.

Each band runs benches/coverage.sp in its own ngspice process, so that band
2's run starts with band 1's and not behind every locked row. A mismatch
sample runs band 1 alone: band 2's samples are a record.
"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command  # noqa: E402
from command import SimulationError, environment  # noqa: E402
from coverage_post import figures  # noqa: E402
from measure import MeasureError  # noqa: E402

TAG = "coverage"
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "coverage.sp")

# BAND pin level: (folder, suffix of its figures)
BANDS = {0: ("band1", ""), 1: ("band2", "_band2")}


def deck(template, header, netlist, band):
    """coverage.sp with the run's models and cells, and its BAND level."""
    lines = template.splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    text, found = re.subn(r"^\.param band = .*$", f".param band = {band}", text, flags=re.M)
    if found != 1:
        raise SimulationError(f"{DECK} has {found} lines '.param band = ...', not one")
    return text


def read(band, vdd):
    """One band's figures, named with its suffix."""
    folder, suffix = BANDS[band]
    summary, printed = figures(folder, vdd, band)
    for line in summary:
        print(f"{TAG}: {line}")
    return {f"{name}{suffix}": value for name, value in printed.items()}


def main():
    if os.environ.get("SIGNOFF_BAND") is not None:
        raise SimulationError("the bench runs both bands itself, so a BAND parameter has no place in its rows")
    bands = [0] if os.environ.get("SIGNOFF_SEED") else [0, 1]
    vdd = float(environment("SIGNOFF_VDD"))
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
    with open(DECK) as handle:
        template = handle.read()
    os.chdir(environment("SIGNOFF_DIR"))

    command.side_by_side([("coverage.sp", deck(template, header, netlist, band), BANDS[band][0])
                          for band in bands], TAG)

    return command.print_figures(
        TAG, [(f"band {band + 1}", lambda band=band: read(band, vdd)) for band in bands], (MeasureError,))


if __name__ == "__main__":
    command.run(main, TAG, (MeasureError,))
