"""Band capacitor of the VCO core: two MIM halves, the switch between their plates, plate pulls and the BAND inverters.

The halves sit under the tank bars of the pair block, XCP left and XCN right,
mirror images across the axis. The switch stands between them with its
strips across, so each plate reaches its strips on Metal5 without leaving
its own half. Pulls and inverters sit in one row above the switch; nothing
of the supplies runs under a plate.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import kit  # noqa: E402

# sizes from cells/vco_band.spice and the inverters of cells/vco_core.spice
MIM = 7.0                         # XCP, XCN
SWITCH = (17.5, 0.13, 7)          # XSW: w, l, fingers
PULL_N = (0.75, 0.13)             # XPP, XPN
PULL_P = (0.75, 1.0)              # XQP, XQN
INVERTER_N = (1.0, 0.13)          # XIN1, XIN2
INVERTER_P = (2.0, 0.13)          # XIP1, XIP2

# halves: inner MIM edge from the axis; the Metal5 plate reaches 0.6 um further
MIM_INNER = 3.5
FLOOR = 1.12                      # varactor's top to the MIM bottom
PLATE_RIM = 0.6

# switch: strips contacted 0.25 um in from the Activ edge, gates joined by a spine on each side
CONTACT_IN = 0.25
SPINE = 0.3
COMB = 0.75                       # inner edge of each plate's Metal5 comb over the switch

# row of pulls and inverters above the switch, from the centre out: well tap, XQP, XPP, XIP1, XIN1
ROW_GAP = 1.02                    # switch Activ top to row Activ bottom
TAP = 0.36
Q_X = 0.94                        # XQP inner Activ edge
P_X = 3.24                        # XPP inner Activ edge
IP_X = 5.36                       # XIP1 inner Activ edge
IN_X = 6.79                       # XIN1 inner Activ edge
WELL_RIM = 0.31

# tracks over the row, from its Activ bottom: Metal2 for BANDOFF, VSS and VDD, Metal3 for BANDON
BANDOFF_Y = (0.23, 0.52)
BANDON_Y = (0.48, 0.78)
VSS_Y = (1.15, 1.45)
VDD_Y = (1.75, 2.05)
GATE_Y = 1.3                      # pull gate contacts
FOOT_Y = (-0.75, -0.45)           # inverter gate bars and the BAND track
SUPPLY_REACH = 55.0
EDGE = 50.0

PITCH = 0.51                      # S/D strip pitch at l = 0.13 um


def bare(layout, name, source):
    """A copy of a PCell without its Metal1 and contacts, which we draw ourselves."""
    cell = layout.create_cell(name)
    dropped = {kit.LAYERS["Metal1"], kit.LAYERS["Cont"], (8, 2)}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in dropped:
            cell.shapes(index).insert(db.Region(source.begin_shapes_rec(index)))
    return cell


def box(cell, layer, x, y, half_x, half_y):
    kit.rect(cell, layer, x - half_x, y - half_y, x + half_x, y + half_y)


def stack_up(cell, x, y, top="Metal5"):
    """One cut of each via from Metal1 up to top at (x, y), with pads that meet the minimum area."""
    box(cell, "Metal1", x, y, 0.25, 0.13)
    for lower, cut in (("Metal1", "Via1"), ("Metal2", "Via2"), ("Metal3", "Via3"), ("Metal4", "Via4")):
        if lower == top:
            break
        box(cell, cut, x, y, 0.095, 0.095)
        upper = kit.METALS[kit.METALS.index(lower) + 1]
        box(cell, upper, x, y, 0.26, 0.145)


def via(cell, name, x, y):
    box(cell, name, x, y, 0.095, 0.095)


def switch(layout, cell, bottom):
    """XSW standing between the plates; even strips are PLATEP (contacted left), odd ones PLATEN (right)."""
    width, length, fingers = SWITCH
    finger = width / fingers
    device = kit.device(layout, "nmos", w=f"{width:g}u", l=f"{length:g}u", ng=fingers)
    cell.insert(db.CellInstArray(bare(layout, "band_switch", device).cell_index(),
                                 db.Trans(1, False, kit.um(finger / 2), kit.um(bottom))))
    height = PITCH * fingers + 0.3
    top = bottom + height
    contact = finger / 2 - CONTACT_IN
    for strip in range(fingers + 1):
        y = bottom + 0.15 + PITCH * strip
        x = -contact if strip % 2 == 0 else contact
        box(cell, "Cont", x, y, 0.08, 0.08)
        stack_up(cell, x, y)

    # Metal5 combs into the plates
    plate = MIM_INNER - PLATE_RIM
    for sign in (-1, 1):
        kit.rect(cell, "Metal5", sign * COMB, bottom, sign * (plate + 0.1), top)

    # gate spines, contacted above the row of strips and joined there on Metal1: BANDON
    spine = finger / 2 + 0.07
    contact_y = top + 0.38
    for sign in (-1, 1):
        kit.rect(cell, "GatPoly", sign * spine, bottom + 0.34, sign * (spine + SPINE), contact_y + 0.18)
        box(cell, "Cont", sign * (spine + SPINE / 2), contact_y, 0.08, 0.08)
    kit.rect(cell, "Metal1", -(spine + SPINE + 0.02), contact_y - 0.13, spine + SPINE + 0.02, contact_y + 0.13)
    return top, contact_y


def device(layout, cell, model, size, inner, y, sign):
    """A single-finger PCell with its Activ's inner edge at |x| = inner; returns (inner strip x, outer strip x, gate x)."""
    width, length = size
    pcell = kit.device(layout, model, w=f"{width:g}u", l=f"{length:g}u", ng=1)
    span = 0.68 + length
    if sign < 0:
        kit.place(cell, pcell, -inner - span, y)
    else:
        kit.place(cell, pcell, inner + span, y, mirror=True)
    near = sign * (inner + 0.15)
    far = sign * (inner + span - 0.15)
    gate = sign * (inner + span / 2)
    return near, far, gate


def inverter_middle(sign):
    """x of an inverter's drain joint and gate contact, between its PMOS's outer and its NMOS's inner strip."""
    return sign * 0.5 * ((IP_X + 0.68 + INVERTER_P[1] - 0.15) + (IN_X + 0.15))


def strip(cell, x, y1, y2):
    kit.rect(cell, "Metal1", x - 0.08, y1, x + 0.08, y2)


def tap(cell, x, y, implant):
    box(cell, "Activ", x, y, TAP / 2, TAP / 2)
    if implant:
        box(cell, "pSD", x, y, TAP / 2 + 0.08, TAP / 2 + 0.08)
    box(cell, "Cont", x, y, 0.08, 0.08)
    box(cell, "Metal1", x, y, 0.155, 0.155)


def row(layout, cell, bottom, switch_top, spine_y):
    """Pulls and inverters; returns the pins that leave the row."""
    pull_n, pull_p = PULL_N[0], PULL_P[0]
    inv_p = INVERTER_P[0]

    def at(offset):
        return bottom + offset

    # wells: one for both PMOS pulls around the centre tap, one for each inverter's PMOS
    kit.rect(cell, "NWell", -(Q_X + 0.38 + PULL_P[1] + 0.3) - WELL_RIM, bottom - WELL_RIM,
             Q_X + 0.38 + PULL_P[1] + 0.3 + WELL_RIM, at(pull_p) + WELL_RIM)
    tap(cell, 0.0, at(pull_p / 2), False)
    strip(cell, 0.0, at(pull_p / 2), at(VDD_Y[1]))
    via(cell, "Via1", 0.0, at(sum(VDD_Y) / 2))
    box(cell, "Metal1", 0.0, at(sum(VDD_Y) / 2), 0.13, 0.195)

    for sign in (-1, 1):
        # pulls: drains on the plate, sources on BANDOFF
        q_near, q_far, q_gate = device(layout, cell, "pmos", PULL_P, Q_X, bottom, sign)
        p_near, p_far, p_gate = device(layout, cell, "nmos", PULL_N, P_X, bottom, sign)
        plate_y = (bottom - 0.5, bottom - 0.14)
        kit.rect(cell, "Metal1", sign * (Q_X + 0.38 + PULL_P[1] + 0.3 - 0.23), plate_y[0],
                 sign * (P_X + 0.23), plate_y[1])
        for x in (q_far, p_near):
            strip(cell, x, plate_y[0], bottom + 0.2)
        joint = sign * 0.5 * (abs(q_far) + abs(p_near))
        stack_up(cell, joint, sum(plate_y) / 2)
        kit.rect(cell, "Metal5", sign * COMB, switch_top - 0.5, joint + sign * 0.26, sum(plate_y) / 2 + 0.145)

        for x in (q_near, p_far):
            box(cell, "Metal1", x, at(sum(BANDOFF_Y) / 2), 0.13, 0.195)
            via(cell, "Via1", x, at(sum(BANDOFF_Y) / 2))

        # pull gates: PMOS to VSS, NMOS to VDD, contacted above the row
        kit.rect(cell, "GatPoly", q_gate - PULL_P[1] / 2, at(pull_p), q_gate + PULL_P[1] / 2, at(GATE_Y + 0.18))
        box(cell, "Cont", q_gate, at(GATE_Y), 0.08, 0.08)
        box(cell, "Metal1", q_gate, at(GATE_Y), 0.13, 0.195)
        via(cell, "Via1", q_gate, at(GATE_Y))
        kit.rect(cell, "GatPoly", p_gate - 0.065, at(pull_n), p_gate + 0.065, at(GATE_Y))
        box(cell, "GatPoly", p_gate, at(GATE_Y), 0.18, 0.18)
        box(cell, "Cont", p_gate, at(GATE_Y), 0.08, 0.08)
        kit.rect(cell, "Metal1", p_gate - 0.13, at(GATE_Y - 0.13), p_gate + 0.13, at(VDD_Y[1]))
        via(cell, "Via1", p_gate, at(sum(VDD_Y) / 2))

        # inverter: PMOS inner, NMOS outer, drains joined, gates on a bar below
        i_near, i_far, i_gate = device(layout, cell, "nmos", INVERTER_N, IN_X, bottom, sign)
        j_near, j_far, j_gate = device(layout, cell, "pmos", INVERTER_P, IP_X, bottom, sign)
        kit.rect(cell, "NWell", sign * (IP_X - WELL_RIM), bottom - WELL_RIM,
                 sign * (IP_X + 0.81 + WELL_RIM), at(inv_p + 1.1))
        drain = (at(0.5), at(0.76))
        kit.rect(cell, "Metal1", j_far - sign * 0.08, drain[0], i_near + sign * 0.08, drain[1])
        middle = inverter_middle(sign)
        for gate in (i_gate, j_gate):
            kit.rect(cell, "GatPoly", gate - 0.065, at(FOOT_Y[0]), gate + 0.065, bottom)
        kit.rect(cell, "GatPoly", i_gate, at(FOOT_Y[0]), j_gate, at(FOOT_Y[1]))
        box(cell, "Cont", middle, at(sum(FOOT_Y) / 2), 0.08, 0.08)
        box(cell, "Metal1", middle, at(sum(FOOT_Y) / 2), 0.195, 0.13)
        via(cell, "Via1", middle, at(sum(FOOT_Y) / 2))
        box(cell, "Metal2", middle, at(sum(FOOT_Y) / 2), 0.26, 0.145)

        # inverter sources: NMOS up to VSS, PMOS up to VDD with the well tap above it
        strip(cell, i_far, bottom, at(VSS_Y[1]))
        box(cell, "Metal1", i_far, at(sum(VSS_Y) / 2), 0.13, 0.195)
        via(cell, "Via1", i_far, at(sum(VSS_Y) / 2))
        well_tap = at(inv_p + 0.68)
        tap(cell, j_near, well_tap, False)
        strip(cell, j_near, at(inv_p), well_tap)
        box(cell, "Metal1", j_near, at(sum(VDD_Y) / 2), 0.13, 0.195)
        via(cell, "Via1", j_near, at(sum(VDD_Y) / 2))

        # inverter output up to the tracks: INV1's BANDON to Metal3, INV2's BANDOFF to Metal2
        box(cell, "Via1", middle, at(0.63), 0.095, 0.095)
        box(cell, "Metal2", middle, at(0.63), 0.26, 0.145)
        if sign < 0:
            via(cell, "Via2", middle, at(0.63))
            box(cell, "Metal3", middle, at(0.63), 0.26, 0.15)
        else:
            kit.rect(cell, "Metal2", middle - 0.26, at(BANDOFF_Y[0]), middle + 0.26, at(0.63))

    # tracks
    outer = IN_X + 0.81
    inv2 = inverter_middle(1)
    kit.rect(cell, "Metal2", -(P_X + 0.85), at(BANDOFF_Y[0]), inv2 + 0.26, at(BANDOFF_Y[1]))
    kit.rect(cell, "Metal2", -outer, at(VSS_Y[0]), outer, at(VSS_Y[1]))
    kit.rect(cell, "Metal2", -SUPPLY_REACH, at(VDD_Y[0]), SUPPLY_REACH, at(VDD_Y[1]))
    kit.rect(cell, "Metal3", -inv2 - 0.26, at(BANDON_Y[0]), inv2 + 0.15, at(BANDON_Y[1]))

    # BANDON down to INV2's gate bar and to the switch's gate wire
    for x, y in ((inv2, at(sum(FOOT_Y) / 2)), (0.0, spine_y)):
        kit.rect(cell, "Metal3", x - 0.15, y - 0.15, x + 0.15, at(BANDON_Y[1]))
        via(cell, "Via2", x, y)
        box(cell, "Metal2", x, y, 0.26, 0.145)
    via(cell, "Via1", 0.0, spine_y)

    # BAND from the left edge to INV1's gate bar
    kit.rect(cell, "Metal2", -EDGE, at(FOOT_Y[0]) + 0.005, -inv2, at(FOOT_Y[1]) - 0.005)

    # VSS up to the pair's source rail on Metal3
    via(cell, "Via2", 0.0, at(sum(VSS_Y) / 2))
    box(cell, "Metal3", 0.0, at(sum(VSS_Y) / 2), 0.15, 0.15)
    return {
        "BAND": [("Metal2", -EDGE, round(at(FOOT_Y[0]) + 0.005, 3), -EDGE + 0.5, round(at(FOOT_Y[1]) - 0.005, 3))],
        "VDD": [("Metal2", -SUPPLY_REACH, round(at(VDD_Y[0]), 3), SUPPLY_REACH, round(at(VDD_Y[1]), 3))],
        "VSS_DROP": [("Metal3", -0.15, round(at(sum(VSS_Y) / 2), 3), 0.15, round(at(sum(VSS_Y) / 2), 3))],
    }


def draw(layout, cell, floor):
    """The band capacitor into the pair block's cell, above floor; returns its pins."""
    mim_y = floor + FLOOR
    cap = kit.device(layout, "cmim", w=f"{MIM:g}u", l=f"{MIM:g}u")
    for sign in (-1, 1):
        kit.place(cell, cap, -MIM_INNER - MIM if sign < 0 else MIM_INNER, mim_y)

    height = PITCH * SWITCH[2] + 0.3
    bottom = mim_y + MIM / 2 - height / 2
    top, spine_y = switch(layout, cell, bottom)
    return row(layout, cell, top + ROW_GAP, top, spine_y)
