"""The drawn core's area and the wiring capacitance on TANKP and TANKN, from its own netlist."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from extract import ExtractError, logical_lines, value  # noqa: E402
from rules import RuleError, read  # noqa: E402

TANK = ("tankp", "tankn")


def wiring(path):
    """Capacitance from each tank net to every other net, in farads."""
    found = {net: {} for net in TANK}
    for line in logical_lines(path):
        words = line.split()
        if not words[0].lower().startswith("cw"):
            continue
        first, second, farads = words[1].lower(), words[2].lower(), value(words[3])
        for net, other in ((first, second), (second, first)):
            if net in found:
                found[net][other] = found[net].get(other, 0.0) + farads
    if not any(found.values()):
        raise ExtractError(f"{path}: no wiring capacitance on TANKP or TANKN")
    return found


def main():
    if len(sys.argv) != 3:
        print("usage: budget.py CORE.gds OWN_NETLIST.spice")
        return 2
    try:
        layout, top = read(sys.argv[1])
        found = wiring(sys.argv[2])
    except (RuleError, ExtractError, OSError) as error:
        print(f"budget failed: {error}")
        return 1
    box = top.dbbox()
    print(f"area_um = {box.width():.2f} x {box.height():.2f}")
    across = found["tankp"].get("tankn", 0.0)
    sides = {}
    for net in TANK:
        groups = {}
        for other, farads in found[net].items():
            if other in TANK:
                continue
            group = other if other in ("vss", "vdd", "vtop", "vtune") else (
                "bank plates" if "plate" in other or other.startswith("net_") else "other nets")
            groups[group] = groups.get(group, 0.0) + farads
        sides[net] = sum(groups.values())
        listed = ", ".join(f"{group} {farads * 1e15:.1f}" for group, farads in sorted(groups.items()))
        print(f"{net}_to_ground_ff = {sides[net] * 1e15:.2f} ({listed})")
    print(f"tankp_to_tankn_ff = {across * 1e15:.2f}")
    # a side's load is its ground capacitance plus twice what it has across the tank
    for net in TANK:
        print(f"{net}_side_ff = {(sides[net] + 2 * across) * 1e15:.2f}")
    series = sides["tankp"] * sides["tankn"] / (sides["tankp"] + sides["tankn"])
    print(f"differential_ff = {(across + series) * 1e15:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
