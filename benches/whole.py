#!/usr/bin/env python3
"""kultank whole circuit at code 32 and at band 1's top, side by side.

Both points run benches/whole.sp, one ngspice process each, so that the top's
run starts with the locked rows' and not behind them.
"""

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import command  # noqa: E402
from command import SimulationError, environment  # noqa: E402
from measure import MeasureError  # noqa: E402
from whole_post import figures  # noqa: E402

TAG = "whole"
DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "whole.sp")

# point: (bank code, VTUNE, suffix of its figures)
POINTS = {
    "nominal": (32, 0.6, ""),
    "top": (0, 1.0, "_top"),
}


def deck(template, header, netlist, root, code, tune):
    """whole.sp with the run's models and cells, and its code and VTUNE."""
    lines = template.splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    text = text.replace("$PDK_ROOT", environment("PDK_ROOT")).replace("$ROOT", root)
    for name, value in (("code", code), ("tune", tune)):
        text, found = re.subn(rf"^\.param {name} = .*$", f".param {name} = {value}", text, flags=re.M)
        if found != 1:
            raise SimulationError(f"{DECK} has {found} lines '.param {name} = ...', not one")
    return text


def read(point):
    """One point's figures, named with its suffix."""
    code, tune, suffix = POINTS[point]
    summary, printed = figures(os.path.join(point, "whole.data"))
    print(f"{TAG}: code {code}, VTUNE {tune} V: {summary}")
    return {f"{name}{suffix}": value for name, value in printed.items()}


def main():
    for name in ("CODE", "TUNE"):
        if os.environ.get(f"SIGNOFF_{name}") is not None:
            raise SimulationError(f"the bench sets {name.lower()} itself, so it has no place in a row's at")
    root = os.getcwd()
    header = os.path.abspath(environment("SIGNOFF_HEADER"))
    netlist = os.path.abspath(environment("SIGNOFF_NETLIST"))
    with open(DECK) as handle:
        template = handle.read()
    os.chdir(environment("SIGNOFF_DIR"))

    # One folder a point: each compiles the counter model into its own folder
    command.side_by_side([("whole.sp", deck(template, header, netlist, root, code, tune), point)
                          for point, (code, tune, _) in POINTS.items()], TAG)

    return command.print_figures(
        TAG, [(f"code {code}, VTUNE {tune} V", lambda point=point: read(point))
              for point, (code, tune, _) in POINTS.items()], (MeasureError,))


if __name__ == "__main__":
    command.run(main, TAG, (MeasureError,))
