"""Carry steps of the bank and the band step from the core's capacitance."""

import math
import os
import re
import sys

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63]
CARRIES = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]
TOPS = {"band2_top": "c_top_band_1", "band1_top": "c_top_band_0"}


class TankcapError(RuntimeError):
    pass


def reading(text, name):
    """The one value that run.log prints for name."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise TankcapError(f"{len(found)} lines for {name} in run.log")
    try:
        femto = float(found[0])
    except ValueError:
        femto = math.nan
    if not math.isfinite(femto):
        raise TankcapError(f"{name} is not a number: {found[0]!r}")
    return femto


def figures(text):
    """Printed figures, in order, from the text of run.log."""
    femto = {code: reading(text, f"c_code_{code}") for code in CODES}
    unit = (femto[63] - femto[0]) / 63
    if unit <= 0:
        raise TankcapError(f"code 63 holds {femto[63]:.3f} fF against {femto[0]:.3f} fF at code 0")
    out = []
    for low, high in CARRIES:
        step = femto[high] - femto[low]
        out.append((f"carry_{low}_{high}_ff", f"{step:.4f}"))
        out.append((f"carry_{low}_{high}_units", f"{step / unit:.4f}"))
    out.append(("core_code0_ff", f"{femto[0]:.3f}"))
    out.append(("core_code63_ff", f"{femto[63]:.3f}"))
    out.append(("mean_step_ff", f"{unit:.4f}"))

    # band 2 is band 1 with the band capacitor off, so it must be the lighter
    tops = {key: reading(text, name) for key, name in TOPS.items()}
    step = tops["band1_top"] - tops["band2_top"]
    if step <= 0:
        raise TankcapError(f"band 2's top holds {tops['band2_top']:.3f} fF, band 1's {tops['band1_top']:.3f} fF")
    out.append(("band2_top_ff", f"{tops['band2_top']:.3f}"))
    out.append(("band1_top_ff", f"{tops['band1_top']:.3f}"))
    out.append(("band_step_ff", f"{step:.3f}"))
    return out


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            text = handle.read()
        printed = figures(text)
    except (OSError, TankcapError) as error:
        print(f"tankcap failed: {error}")
        return 1
    for name, value in printed:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
