"""The drawn core's area, the wiring capacitance on TANKP and TANKN, the tank lines' loop and the band step."""

import glob
import math
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from extract import ExtractError, logical_lines, value  # noqa: E402
from rules import RuleError, read  # noqa: E402

TANK = ("tankp", "tankn")

# The aggressor's field is taken uniform, at the strength that gives a clover
# lobe of 0.75 nH, spanning about 0.1 mm2, k = 0.02 to the 1 nH coil.
LOBE_NH = 0.75
AGGRESSOR_NH = 1.0
LOBE_K = 0.02
LOBE_AREA_UM2 = 0.1e6
IMBALANCE = 0.025          # lobes 1 and 3 this much above 0.75 nH, 2 and 4 below
TRUNK_LAYER = (134, 0)     # TopMetal2
TRUNK_TEXT = (134, 25)


class BudgetError(RuntimeError):
    pass


def lobe_mutual_ph(area_um2):
    """Mutual inductance to the aggressor of a loop of this area, in the field that gives a lobe k = 0.02."""
    return LOBE_K * math.sqrt(LOBE_NH * AGGRESSOR_NH) * 1e3 * area_um2 / LOBE_AREA_UM2


def clover_mutual_ph():
    """Net mutual inductance of the four lobes to the aggressor, in pH."""
    up = LOBE_K * math.sqrt(LOBE_NH * (1 + IMBALANCE) * AGGRESSOR_NH)
    down = -LOBE_K * math.sqrt(LOBE_NH * (1 - IMBALANCE) * AGGRESSOR_NH)
    return 2 * (up + down) * 1e3


def conductor(layout, top, net):
    """The TopMetal2 polygon under the top cell's label of net."""
    metal = db.Region(top.begin_shapes_rec(layout.layer(*TRUNK_LAYER))).merged()
    texts = [shape.text for shape in top.shapes(layout.layer(*TRUNK_TEXT)).each() if shape.is_text()]
    points = [text.trans.disp for text in texts if text.string.upper() == net.upper()]
    if len(points) != 1:
        raise BudgetError(f"{len(points)} TopMetal2 labels {net} in the top cell")
    for polygon in metal.each():
        if polygon.inside(db.Point(points[0].x, points[0].y)):
            return db.Region(polygon)
    raise BudgetError(f"the label {net} is on no TopMetal2 shape")


def centroids(region, y1, y2):
    """x of the centre of a conductor's cross-section between y1 and y2, or None where it has none."""
    band = region & db.Region(db.Box(region.bbox().left, y1, region.bbox().right, y2))
    area = band.area()
    if area == 0:
        return None
    moment = 0.0
    for polygon in band.decompose_trapezoids_to_region().each():
        moment += polygon.bbox().center().x * polygon.area()
    return moment / area


def loop_area(layout, top):
    """Area between the TANKP and TANKN trunks, over the height where both run, in um2.

    Each trunk is the TopMetal2 piece under its port's label, taken at the
    centre of its cross-section at each height. The area is positive where
    TANKN runs right of TANKP.
    """
    trunks = [conductor(layout, top, net) for net in ("TANKP", "TANKN")]
    levels = sorted({point.y for region in trunks for polygon in region.each() for point in polygon.each_point_hull()})
    area = 0.0
    for y1, y2 in zip(levels, levels[1:]):
        left, right = (centroids(region, y1, y2) for region in trunks)
        if left is not None and right is not None:
            area += (right - left) * (y2 - y1)
    return area * layout.dbu ** 2


def band_step(folder):
    """The tankcap bench's band step printed in a run folder."""
    logs = glob.glob(os.path.join(folder, "**", "tankcap", "*", "post.log"), recursive=True)
    if len(logs) != 1:
        raise BudgetError(f"{folder}: {len(logs)} tankcap post logs")
    with open(logs[0]) as handle:
        found = re.findall(r"^band_step_ff\s*=\s*(\S+)\s*$", handle.read(), re.MULTILINE)
    if len(found) != 1:
        raise BudgetError(f"{logs[0]}: {len(found)} band steps")
    return float(found[0])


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


def steps(schematic, extracted):
    """The band step of the schematic's tankcap run against the extraction's."""
    try:
        before, after = band_step(schematic), band_step(extracted)
    except (BudgetError, OSError, ValueError) as error:
        print(f"budget failed: {error}")
        return 1
    print(f"band_step_schematic_ff = {before:.3f}")
    print(f"band_step_extracted_ff = {after:.3f}")
    print(f"band_step_extracted_over_schematic = {after / before:.4f}")
    return 0


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--band":
        return steps(sys.argv[2], sys.argv[3])
    if len(sys.argv) != 3:
        print("usage: budget.py CORE.gds OWN_NETLIST.spice | budget.py --band SCHEMATIC_RUN EXTRACTED_RUN")
        return 2
    try:
        layout, top = read(sys.argv[1])
        found = wiring(sys.argv[2])
        area = loop_area(layout, top)
    except (RuleError, ExtractError, BudgetError, OSError) as error:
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

    loop, clover = lobe_mutual_ph(area), clover_mutual_ph()
    print("loop: an estimate. The aggressor's field is taken uniform, at the strength that gives a 0.75 nH "
          "lobe of 0.1 mm2 k = 0.02 to the 1 nH coil; the whole tank current is taken to run both TopMetal2 "
          "trunks from the coil's ports to where the shorter ends; the bank's tank lines alternate in sign "
          "from column to column and are left out.")
    print(f"loop_area_um2 = {area:.1f}")
    print(f"loop_mutual_ph = {loop:.4f}")
    print(f"clover_mutual_ph = {clover:.4f}")
    print(f"loop_over_clover_pct = {100 * abs(loop) / clover:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
