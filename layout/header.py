"""PMOS current header of the VCO core: 23 mirror slices with switches, and the trim decode."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

# row of slices, dummies in the end slots
PITCH = 3.3
SLOTS = 25
CENTRE = SLOTS // 2

# Weight of each slot by its distance from the centre. Every weight has the
# same mean distance (6 pitches), so a linear gradient scales them alike.
RING = ["F", "3", "2", "3", "F", "1", "F", "3", "2", "3", "F"]

# heights (um)
VSS_RAIL = (0.9, 1.9)
ENB_TRACK = {"0": 4.15, "1": 3.55, "2": 2.95, "3": 2.35}
SWITCH_Y = 4.55
BAR = (6.23, 6.53)
MIRROR_Y = 6.71
MIRROR_TOP = MIRROR_Y + 8.0
VBP_LINE = (14.89, 15.19)
NTAP_Y = 15.4
VDD_RAIL = (15.3, 17.3)
DRAIN_TRACK = {"F": 9.2, "3": 10.2, "2": 11.2, "1": 12.2}
VTOP_BUS = (3.7, 6.9)

# strip centres from the slot centre
MIRROR_SOURCES = (-1.36, 0.0, 1.36)
MIRROR_DRAINS = (-0.68, 0.68)
SWITCH_SOURCES = (-1.02, 0.0, 1.02)
SWITCH_DRAINS = (-0.51, 0.51)
MIRROR_GATES = (-1.02, -0.34, 0.34, 1.02)

# trim inverters: left edge of the inner column's Activ, and the outer one's
INVERTER_X = (42.9, 44.9)
NMOS_Y = 10.91
PMOS_Y = 12.71
VBP_DROP = (-41.65, -41.35)
EDGE = 50.0


def weight(slot):
    if slot in (0, SLOTS - 1):
        return "dummy"
    if slot == CENTRE:
        return "0"
    return RING[abs(slot - CENTRE) - 1]


def slot_x(slot):
    return (slot - CENTRE) * PITCH


def draw_slice(cell, devices, slot):
    x = slot_x(slot)
    kind = weight(slot)
    kit.place(cell, devices["mirror"], x - 1.51, MIRROR_Y)
    kit.place(cell, devices["switch"], x - 1.17, SWITCH_Y)

    # mirror sources up to the VDD rail
    for offset in MIRROR_SOURCES:
        left, right = x + offset - 0.145, x + offset + 0.145
        kit.cuts(cell, "Metal1", left, MIRROR_Y, right, MIRROR_TOP)
        kit.rect(cell, "Metal2", left, MIRROR_TOP, right, VDD_RAIL[0] + 0.1)

    # mirror drains down to the switch sources
    for offset in MIRROR_DRAINS:
        kit.rect(cell, "Metal1", x + offset - 0.08, BAR[0], x + offset + 0.08, MIRROR_Y)
    for offset in SWITCH_SOURCES:
        kit.rect(cell, "Metal1", x + offset - 0.08, SWITCH_Y + 1.5, x + offset + 0.08, BAR[1])

    if kind == "dummy":
        # Tie every strip and both gates into one bar on VDD, so LVS drops the pair.
        kit.rect(cell, "Metal1", x - 1.505, BAR[0], x + 1.505, BAR[1])
        for offset in MIRROR_SOURCES:
            kit.rect(cell, "Metal1", x + offset - 0.145, BAR[0], x + offset + 0.145, MIRROR_Y)
        for offset in SWITCH_DRAINS:
            kit.rect(cell, "Metal1", x + offset - 0.08, SWITCH_Y + 1.5, x + offset + 0.08, BAR[1])
        kit.rect(cell, "GatPoly", x - 1.17, 6.12, x + 1.17, 6.64)
        for offset in (-0.9, -0.3, 0.3, 0.9):
            kit.rect(cell, "Cont", x + offset - 0.08, 6.30, x + offset + 0.08, 6.46)
        return

    kit.rect(cell, "Metal1", x - 1.10, BAR[0], x + 1.10, BAR[1])

    # mirror gates onto the VBP line
    kit.rect(cell, "GatPoly", x - 1.17, 14.80, x + 1.17, 15.12)
    for offset in MIRROR_GATES:
        kit.rect(cell, "Cont", x + offset - 0.08, 14.89, x + offset + 0.08, 15.05)

    # drain taps onto the weight's track
    if kind in DRAIN_TRACK:
        y = DRAIN_TRACK[kind]
        for offset in MIRROR_DRAINS:
            kit.cuts(cell, "Metal1", x + offset - 0.145, y - 0.3, x + offset + 0.145, y + 0.3)
            kit.cuts(cell, "Metal2", x + offset - 0.145, y - 0.2, x + offset + 0.145, y + 0.2)

    # switch drains up to the VTOP bus
    for offset in SWITCH_DRAINS:
        kit.stack(cell, "Metal1", "Metal5", x + offset - 0.145, SWITCH_Y, x + offset + 0.145, SWITCH_Y + 1.5)
    kit.rect(cell, "Metal5", x - 0.655, SWITCH_Y, x + 0.655, SWITCH_Y + 1.5)
    for bottom in (SWITCH_Y + 0.1, SWITCH_Y + 0.98):
        kit.rect(cell, "TopVia1", x - 0.21, bottom, x + 0.21, bottom + 0.42)

    # switch gate, down to VSS or to its ENB track
    kit.rect(cell, "GatPoly", x - 0.83, SWITCH_Y - 0.41, x + 0.83, SWITCH_Y - 0.07)
    for offset in (-0.22, 0.22):
        kit.rect(cell, "Cont", x + offset - 0.08, SWITCH_Y - 0.34, x + offset + 0.08, SWITCH_Y - 0.18)
    kit.rect(cell, "Metal1", x - 0.4, SWITCH_Y - 0.48, x + 0.4, SWITCH_Y - 0.18)
    if kind == "F":
        kit.rect(cell, "Metal1", x - 0.145, VSS_RAIL[0] + 0.05, x + 0.145, SWITCH_Y - 0.18)
        kit.cuts(cell, "Metal1", x - 0.145, VSS_RAIL[0] + 0.05, x + 0.145, VSS_RAIL[1] - 0.05)
    else:
        y = ENB_TRACK[kind]
        kit.rect(cell, "Metal1", x - 0.145, y - 0.15, x + 0.145, SWITCH_Y - 0.18)
        kit.cuts(cell, "Metal1", x - 0.145, y - 0.15, x + 0.145, y + 0.15)


def inverter(cell, devices, side, inner, bit):
    """One trim inverter in a column at the row's end; side is -1 (left) or 1 (right)."""
    def span(u1, y1, u2, y2):
        # u counts outward from the column's inner Activ edge
        a, b = sorted((side * (inner + u1), side * (inner + u2)))
        return a, y1, b, y2

    def box(layer, *corners):
        kit.rect(cell, layer, *span(*corners))

    # drain strip faces the row
    kit.place(cell, devices["nmos"], side * inner, NMOS_Y, mirror=side < 0)
    kit.place(cell, devices["pmos"], side * inner, PMOS_Y, mirror=side < 0)

    # output down to the ENB track, sources to the rails
    y = ENB_TRACK[bit]
    box("Metal1", 0.07, y - 0.15, 0.23, PMOS_Y + 2.0)
    kit.cuts(cell, "Metal1", *span(0.005, y - 0.15, 0.295, y + 0.15))
    box("Metal1", 0.58, VSS_RAIL[0] + 0.05, 0.74, NMOS_Y)
    kit.cuts(cell, "Metal1", *span(0.515, VSS_RAIL[0] + 0.05, 0.805, VSS_RAIL[1] - 0.05))
    box("Metal1", 0.58, PMOS_Y + 2.0, 0.74, NTAP_Y + 0.1)

    # input contact between the two devices, up to Metal3 and down to the pin
    box("GatPoly", 0.34, NMOS_Y + 1.0, 0.47, PMOS_Y)
    box("GatPoly", 0.34, 12.16, 0.78, 12.46)
    box("Cont", 0.55, 12.23, 0.71, 12.39)
    box("Metal1", 0.45, 12.09, 0.81, 12.53)
    box("Via1", 0.535, 12.215, 0.725, 12.405)
    box("Metal2", 0.45, 12.09, 0.81, 12.53)
    box("Via2", 0.535, 12.215, 0.725, 12.405)
    box("Metal3", 0.48, 0.0, 0.78, 12.53)
    box("Via2", 0.535, 0.2, 0.725, 0.39)
    box("Metal2", 0.43, 0.0, 0.83, 0.6)
    return span(0.43, 0.0, 0.83, 0.6)


def draw(layout):
    cell = layout.create_cell("header")
    devices = {
        "mirror": kit.device(layout, "pmos", w="32u", l="0.3u", ng=4),
        "switch": kit.device(layout, "pmos", w="6u", l="0.13u", ng=4),
        "nmos": kit.device(layout, "nmos", w="1u", l="0.13u", ng=1),
        "pmos": kit.device(layout, "pmos", w="2u", l="0.13u", ng=1),
        "ntap": kit.device(layout, "ntap1", w="98.4u", l="1u"),
        "ptap": kit.device(layout, "ptap1", w="1u", l="1u"),
    }

    for slot in range(SLOTS):
        draw_slice(cell, devices, slot)

    # drain tracks join each weight's slices
    for kind, y in DRAIN_TRACK.items():
        span = [slot_x(slot) for slot in range(SLOTS) if weight(slot) == kind]
        kit.rect(cell, "Metal3", min(span) - 0.825, y - 0.2, max(span) + 0.825, y + 0.2)

    # VBP line, out to both ends, and its drop to the pin
    reach = -VBP_DROP[0]
    kit.rect(cell, "Metal1", -reach, VBP_LINE[0], reach, VBP_LINE[1])
    kit.rect(cell, "Metal1", VBP_DROP[0], 0.1, VBP_DROP[1], VBP_LINE[1])
    kit.cuts(cell, "Metal1", VBP_DROP[0] + 0.005, 0.1, VBP_DROP[1] - 0.005, 0.5)
    vbp = (VBP_DROP[0] - 0.05, 0.0, VBP_DROP[1] + 0.05, 0.6)
    kit.rect(cell, "Metal2", *vbp)

    # trim decode, bits 0 and 1 on the left, 2 and 3 on the right
    pins = {}
    for bit, side, inner in (("0", -1, INVERTER_X[0]), ("1", -1, INVERTER_X[1]),
                             ("2", 1, INVERTER_X[0]), ("3", 1, INVERTER_X[1])):
        pins["TRIM" + bit] = [("Metal2",) + inverter(cell, devices, side, inner, bit)]
        slots = [slot_x(slot) for slot in range(SLOTS) if weight(slot) == bit]
        far = max(slots) + 0.145 if side < 0 else min(slots) - 0.145
        y = ENB_TRACK[bit]
        kit.rect(cell, "Metal2", side * (inner + 0.295), y - 0.15, far, y + 0.15)

    # wells, implant and ties
    row = CENTRE * PITCH + 1.82
    kit.rect(cell, "NWell", -row, SWITCH_Y - 0.31, row, NTAP_Y + 1.24)
    kit.rect(cell, "NWell", -49.5, PMOS_Y - 0.31, 49.5, NTAP_Y + 1.24)
    # One pSD over the row, because the devices' own layers leave gaps under 0.31 um (pSD.b).
    kit.rect(cell, "pSD", -(row - 0.13), SWITCH_Y - 0.3, row - 0.13, MIRROR_TOP + 0.3)
    kit.place(cell, devices["ntap"], -49.2, NTAP_Y)
    kit.cuts(cell, "Metal1", -49.0, NTAP_Y + 0.03, 49.0, NTAP_Y + 0.97)
    for side in (-1, 1):
        kit.place(cell, devices["ptap"], side * 48.9 - 0.5, VSS_RAIL[0])
        kit.cuts(cell, "Metal1", side * 48.9 - 0.42, VSS_RAIL[0] + 0.03, side * 48.9 + 0.42, VSS_RAIL[1] - 0.03)

    # supply rails
    # Metal3 to Metal5 run over the VDD rail inside the edge, as the whole header current flows along it.
    kit.rect(cell, "Metal2", -58.0, VSS_RAIL[0], 58.0, VSS_RAIL[1])
    kit.rect(cell, "Metal2", -55.0, VDD_RAIL[0], 55.0, VDD_RAIL[1])
    kit.stack(cell, "Metal2", "Metal5", -EDGE, VDD_RAIL[0], EDGE, VDD_RAIL[1])

    # VTOP bus
    # It is TopMetal1 alone beyond the edge, to stay clear of the assembly's Metal3 straps.
    kit.rect(cell, "TopMetal1", -56.0, VTOP_BUS[0], 56.0, VTOP_BUS[1])

    pins.update({
        "VBP": [("Metal2",) + vbp],
        "VTOP": [("TopMetal1", -56.0, VTOP_BUS[0], -52.0, VTOP_BUS[1]),
                 ("TopMetal1", 52.0, VTOP_BUS[0], 56.0, VTOP_BUS[1])],
        "VDD": [("Metal2", -55.0, VDD_RAIL[0], 55.0, VDD_RAIL[1])],
        "VSS": [("Metal2", -58.0, VSS_RAIL[0], 58.0, VSS_RAIL[1])],
    })
    return cell, pins


def main():
    kit.standalone("header", draw)


if __name__ == "__main__":
    main()
