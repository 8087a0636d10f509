"""Latch-up tie distance and the space beside wide metal, measured on a GDS."""

import os
import sys

import klayout.db as db

# (width above, parallel run above, least space), in um
WIDE_SPACE = {
    "Metal1": [(0.30, 1.0, 0.22), (10.0, 10.0, 0.60)],
    "Metal2": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal3": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal4": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "Metal5": [(0.39, 1.0, 0.24), (10.0, 10.0, 0.60)],
    "TopMetal2": [(5.0, 50.0, 5.0)],
}
TIE_DISTANCE = 20.0

GDS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0), "Metal2": (10, 0),
       "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}


class RuleError(RuntimeError):
    pass


def read(path):
    """The top cell of a GDS and its layout."""
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*GDS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def far_from_ties(layout, top):
    """Parts of N+ active outside a well farther than the tie distance from every substrate tie."""
    activ = region(layout, top, "Activ")
    psd = region(layout, top, "pSD")
    well = region(layout, top, "NWell")
    nplus = activ - psd - well
    ties = (activ & psd) - well
    if nplus.is_empty():
        return db.Region()
    reach = ties.sized(int(round(TIE_DISTANCE / layout.dbu)))
    return nplus - reach


def wide_space(layout, top, name, width, run, space):
    """Edge pairs closer than space, over a run longer than run, beside metal wider than width."""
    metal = region(layout, top, name)
    step = 1
    half = int(round(width / layout.dbu / 2))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(int(round(space / layout.dbu)), False, db.Metrics.Projection, None,
                              int(round(run / layout.dbu)) + step)
    beside = wide.sized(step)
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            if beside.interacting(db.Region(db.Box(middle, middle).enlarged(step))).count():
                found.append(pair)
                break
    return found


def check(path):
    """Lines of the report and the number of violations."""
    layout, top = read(path)
    lines = []
    total = 0
    far = far_from_ties(layout, top)
    count = far.count()
    total += count
    where = "" if not count else f", first at {far.bbox().center().to_dtype(layout.dbu)}"
    lines.append(f"LU.b: {count} N+ areas farther than {TIE_DISTANCE:g} um from a substrate tie{where}")
    for name, rules in WIDE_SPACE.items():
        for width, run, space in rules:
            pairs = wide_space(layout, top, name, width, run, space)
            total += len(pairs)
            where = "" if not pairs else f", first at {pairs[0].bbox().center().to_dtype(layout.dbu)}"
            lines.append(f"{name} wider than {width:g} um over a run above {run:g} um: "
                         f"{len(pairs)} spaces under {space:g} um{where}")
    return lines, total


def main():
    if len(sys.argv) != 2:
        print("usage: rules.py LAYOUT.gds")
        return 2
    try:
        lines, total = check(sys.argv[1])
    except RuleError as error:
        print(f"rules failed: {error}")
        return 1
    print("\n".join(lines))
    print(f"violations = {total}")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
