"""Carry steps of the bank from the core's capacitance by code."""

import os
import re
import sys

CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63]
CARRIES = [(0, 1), (1, 2), (3, 4), (7, 8), (15, 16), (31, 32)]


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    with open(path) as handle:
        text = handle.read()
    femto = {}
    for code in CODES:
        found = re.findall(rf"^c_code_{code}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            print(f"tankcap failed: {len(found)} lines for code {code} in run.log")
            return 1
        femto[code] = float(found[0])
    unit = (femto[63] - femto[0]) / 63
    for low, high in CARRIES:
        step = femto[high] - femto[low]
        print(f"carry_{low}_{high}_ff = {step:.4f}")
        print(f"carry_{low}_{high}_units = {step / unit:.4f}")
    print(f"core_code0_ff = {femto[0]:.3f}")
    print(f"core_code63_ff = {femto[63]:.3f}")
    print(f"mean_step_ff = {unit:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
