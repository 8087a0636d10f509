#!/usr/bin/env python3
"""kultank whole circuit at code 32 and at band 1's top, side by side.

Both points run benches/whole.sp, one ngspice process each, so that the top's
run starts with the locked rows' and not behind them. The top runs only at
the corners given with --top (all: every corner).
"""

import argparse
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

# point: (bank code, VTUNE, step cap, suffix of its figures)
# At 5.2 GHz the divider has over 0.3 GHz in hand, so code 32 runs at 3 ps.
# At band 1's top a 3 ps step makes the first stage look faster than it is.
POINTS = {
    "nominal": (32, 0.6, "3p", ""),
    "top": (0, 1.0, "2p", "_top"),
}


def deck(template, header, netlist, root, code, tune, step):
    """whole.sp with the run's models and cells, and its code, VTUNE and step."""
    lines = template.splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"
    text = text.replace("$PDK_ROOT", environment("PDK_ROOT")).replace("$ROOT", root)
    for pattern, line in ((r"^\.param code = .*$", f".param code = {code}"),
                          (r"^\.param tune = .*$", f".param tune = {tune}"),
                          (r"^tran \S+ ", f"tran {step} ")):
        text, found = re.subn(pattern, line, text, flags=re.M)
        if found != 1:
            raise SimulationError(f"{DECK} has {found} lines matching '{pattern}', not one")
    return text


def read(point):
    """One point's figures, named with its suffix."""
    code, tune, _, suffix = POINTS[point]
    summary, printed = figures(os.path.join(point, "whole.data"))
    print(f"{TAG}: code {code}, VTUNE {tune} V: {summary}")
    return {f"{name}{suffix}": value for name, value in printed.items()}


def points(top):
    """The points to run at this corner."""
    corner = environment("SIGNOFF_CORNER")
    wanted = ["nominal"]
    if "all" in top or corner in top:
        wanted.append("top")
    return wanted


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--top", default="all", help="corners of the top point, comma-separated, or all")
    top = parser.parse_args().top.split(",")
    wanted = points(top)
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
    command.side_by_side([("whole.sp", deck(template, header, netlist, root, *POINTS[point][:3]), point)
                          for point in wanted], TAG)

    return command.print_figures(
        TAG, [(f"code {POINTS[point][0]}, VTUNE {POINTS[point][1]} V", lambda point=point: read(point))
              for point in wanted], (MeasureError,))


if __name__ == "__main__":
    command.run(main, TAG, (MeasureError,))
