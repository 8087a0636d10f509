"""vco_core: the pair, header, varactor, bank and band capacitor as one drawn cell."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import bank  # noqa: E402
import header  # noqa: E402
import kit  # noqa: E402
import pair  # noqa: E402

WIDTH = 120.0
AXIS = WIDTH / 2
RING = 1.0        # substrate tie ring, inside the cell edge
GAP = 1.5         # between blocks
MARGIN = 2.0      # ring to blocks

# tank trunks on TopMetal2, from the coil's ports at the top edge
# Kept 10 um apart over the pair so that the loop they close stays small; their feet
# land on the bank where the carries were measured with them.
TRUNK = {"TANKP": (-6.0, -4.0), "TANKN": (4.0, 6.0)}
FOOT = {"TANKP": (-7.5, -5.5), "TANKN": (5.5, 7.5)}
JOG = 2.0

# supply straps on Metal3 and VTOP straps on TopMetal1, both sides; the
# supply straps sit outside the VTOP column, whose pads stack through Metal3
STRAPS = {"VDD": (56.35, 57.45), "VSS": (57.95, 59.0)}
VTOP = (52.0, 56.0)

PORTS = ["TANKP", "TANKN", "VTUNE", "BANK0", "BANK1", "BANK2", "BANK3", "BANK4", "BANK5", "BAND",
         "TRIM0", "TRIM1", "TRIM2", "TRIM3", "VBP", "VGP", "VDD", "VSS"]


def shifted(boxes, dy):
    return [(name, AXIS + x1, y1 + dy, AXIS + x2, y2 + dy) for name, x1, y1, x2, y2 in boxes]


def overlap(first, second):
    """Overlap of two (x1, y1, x2, y2) boxes, or None."""
    x1, y1 = max(first[0], second[0]), max(first[1], second[1])
    x2, y2 = min(first[2], second[2]), min(first[3], second[3])
    return (x1, y1, x2, y2) if x2 > x1 and y2 > y1 else None


def draw():
    layout = kit.load()
    core = layout.create_cell("vco_core")
    pins = {}

    # blocks from the bottom up, each centred on the axis
    bottom = RING + MARGIN
    for module in (header, bank, pair):
        cell, block_pins = module.draw(layout)
        box = cell.dbbox()
        dy = bottom - box.bottom
        kit.place(core, cell, AXIS, dy)
        for name, boxes in block_pins.items():
            pins.setdefault(name, []).extend(shifted(boxes, dy))
        bottom = box.top + dy + GAP
    top = bottom - GAP + MARGIN + RING

    # substrate tie ring
    # inset by the PCell's pSD overhang, so the cell keeps its size
    # Four pieces that do not overlap, joined by one Metal1 ring: overlapping
    # PCells put contacts on top of each other at the corners.
    inset = 0.05
    side = RING + 0.4
    for x1, y1, x2, y2 in ((inset, inset, WIDTH - inset, RING), (inset, top - RING, WIDTH - inset, top - inset),
                           (inset, side, RING, top - side), (WIDTH - RING, side, WIDTH - inset, top - side)):
        ring = kit.device(layout, "ptap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
        kit.place(core, ring, x1, y1)
    for x1, y1, x2, y2 in ((inset, inset, WIDTH - inset, RING), (inset, top - RING, WIDTH - inset, top - inset),
                           (inset, inset, RING, top - inset), (WIDTH - RING, inset, WIDTH - inset, top - inset)):
        kit.rect(core, "Metal1", x1, y1, x2, y2)

    # supply straps, tied to the ring and to every block rail of their net
    for net, (inner, outer) in STRAPS.items():
        for sign in (-1, 1):
            x1, x2 = sorted((AXIS + sign * inner, AXIS + sign * outer))
            kit.rect(core, "Metal3", x1, 0, x2, top)
            for layer, bx1, by1, bx2, by2 in pins.get(net, []):
                if layer == "Metal2" and (bx1 <= AXIS - 50 if sign < 0 else bx2 >= AXIS + 50):
                    # rails end at the block's edge; carry them out under the strap
                    reach = (x1, by1, bx1, by2) if sign < 0 else (bx2, by1, x2, by2)
                    kit.rect(core, "Metal2", *reach)
                    kit.cuts(core, "Metal2", x1, by1, x2, by2)
            if net == "VSS":
                kit.stack(core, "Metal1", "Metal3", x1, 0, x2, RING)
                kit.stack(core, "Metal1", "Metal3", x1, top - RING, x2, top)

    # VTOP from the header's pads up to the pair's
    for sign in (-1, 1):
        x1, x2 = sorted((AXIS + sign * VTOP[0], AXIS + sign * VTOP[1]))
        pads = [box for box in pins["VTOP"] if box[0] == "TopMetal1" and overlap((x1, 0, x2, top), box[1:])]
        if len(pads) < 2:
            raise RuntimeError(f"VTOP has {len(pads)} TopMetal1 pads at x {x1:g} to {x2:g}")
        kit.rect(core, "TopMetal1", x1, min(box[2] for box in pads), x2, max(box[4] for box in pads))

    # tank trunks, tied to every TopMetal1 shape of their net beneath: over the pair's
    # bars close to the axis, and from there down to the bank's landings a little wider
    for net, (left, right) in TRUNK.items():
        shapes = [box for box in pins[net] if box[0] == "TopMetal1"]
        bar = min(box[2] for box in shapes if box[4] - box[2] > 10.0)
        upper = (AXIS + left, bar, AXIS + right, top)
        foot = (AXIS + FOOT[net][0], min(box[2] for box in shapes), AXIS + FOOT[net][1], bar + JOG)
        x1, x2 = upper[0], upper[2]
        for piece in (upper, foot):
            kit.rect(core, "TopMetal2", *piece)
        for _, bx1, by1, bx2, by2 in shapes:
            area = overlap(upper if by1 >= bar else foot, (bx1, by1, bx2, by2))
            if area:
                kit.cuts(core, "TopMetal1", *area)
        kit.label(core, "TopMetal2", net, 0.5 * (x1 + x2), top - 2.0)

    # signal ports out to the nearest edge on Metal2
    for net in ("VTUNE", "VGP", "VBP", "BANK0", "BANK1", "BANK2", "BANK3", "BANK4", "BANK5", "BAND",
                "TRIM0", "TRIM1", "TRIM2", "TRIM3"):
        layer, x1, y1, x2, y2 = pins[net][0]
        if x1 <= AXIS - 47:
            kit.rect(core, layer, 0, y1, x2, y2)
            kit.label(core, layer, net, 0.5, 0.5 * (y1 + y2))
        elif x2 >= AXIS + 47:
            kit.rect(core, layer, x1, y1, WIDTH, y2)
            kit.label(core, layer, net, WIDTH - 0.5, 0.5 * (y1 + y2))
        else:
            kit.rect(core, layer, x1, 0, x2, y2)
            kit.label(core, layer, net, 0.5 * (x1 + x2), 0.5)
    kit.label(core, "Metal3", "VSS", AXIS - 58.4, 0.5 * top)
    kit.label(core, "Metal3", "VDD", AXIS - 56.8, 0.5 * top)
    return layout, core


def varicap_metal(layout, core):
    """Swap every varicap for a cell that holds only its Metal1.

    Magic can't extract the varicap, so its extraction runs on this copy, and
    layout/extract.py puts the device back from the schematic.
    """
    metal = layout.layer(*kit.LAYERS["Metal1"])
    for index in list(core.each_child_cell()):
        cell = layout.cell(index)
        if not cell.name.startswith("SVaricap"):
            for instance in cell.each_inst():
                if instance.cell.name.startswith("SVaricap"):
                    bare = layout.create_cell("varicap_metal")
                    bare.shapes(metal).insert(kit.db.Region(instance.cell.begin_shapes_rec(metal)))
                    instance.cell_index = bare.cell_index()


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "layout", "vco_core.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout, core = draw()
    box = core.dbbox()
    layout.write(out)
    print(f"vco_core: {box.width():.2f} x {box.height():.2f} um, written to {out}")
    bare = out.replace(".gds", "_novar.gds")
    varicap_metal(layout, core)
    layout.write(bare)
    print(f"vco_core: copy with the varicap's metal only, written to {bare}")
    if box.width() > 120.0 or box.height() > 120.0:
        print("vco_core: larger than 120 x 120 um")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
