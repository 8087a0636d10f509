"""The cross-coupled pairs, their gate coupling and bias, the band capacitor and the varactor."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import band  # noqa: E402
import kit  # noqa: E402

PITCH = 0.51          # gate pitch of the PCells at l = 0.13 um
STRIP = 0.15          # centre of the first S/D strip from the PCell origin
PAD = 0.145           # half width of a Metal1 pad under a Via1

NMOS_FINGER = 3.8
NMOS_UNITS = 10       # two fingers each, alternating XMN1 and XMN2
PMOS_FINGER = 2.5
PMOS_UNITS = 8

# Metal2 lines over a row: drain A at the bottom, source in the middle, drain B at the top.
# The drains' lines are narrow and held well away from the source line, since
# their coupling to it is tank capacitance to ground.
LINES = {"nmos": (0.6, 1.0), "pmos": (0.5, 0.6)}   # drain and source line widths
LINE_EDGE = 0.05
CONTACT = 0.16
CONTACT_PITCH = 0.34


def bare(layout, device):
    """A copy of a PCell without its Metal1 and contacts, which the row draws itself."""
    cell = layout.create_cell(f"{device.name}_bare")
    dropped = {kit.LAYERS["Metal1"], kit.LAYERS["Cont"], (8, 2)}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in dropped:
            cell.shapes(index).insert(kit.db.Region(device.begin_shapes_rec(index)))
    return cell


def drain_tap(cell, x1, x2, top):
    """A drain line up to its tank bar: two cuts of each via and one TopVia1 on a Metal5 pad under the bar."""
    bottom = top - TAP_HEIGHT
    for layer in ("Metal2", "Metal3", "Metal4"):
        kit.cuts(cell, layer, x1, bottom, x2, top)
    middle = 0.5 * (bottom + top)
    x = 0.5 * (x1 + x2)
    kit.rect(cell, "TopVia1", x - 0.21, middle - 0.21, x + 0.21, middle + 0.21)
    kit.rect(cell, "Metal5", x1, middle - 0.31, x2, middle + 0.31)


def strip_x(x0, index):
    return x0 + STRIP + PITCH * index


def interdigitated(cell, model, units, finger, y0, nets, cross_coupled=False):
    """A row of two-finger units sharing their drains, alternating A and B, a dummy at each end.

    nets holds drain_a, drain_b, gate_a, gate_b and source. Gates of A are
    bridged and contacted above the row and those of B below it, so the row
    is point-symmetric about its centre, which gives both drains the same
    wiring. Returns the row's x0, its Metal2 lines and its gate bars.
    """
    layout = cell.layout()
    fingers = 2 * units + 2
    device = bare(layout, kit.device(layout, model, w=f"{finger * fingers:.4g}u", l="0.13u", ng=fingers))
    width = PITCH * fingers + 0.30
    x0 = -width / 2
    kit.place(cell, device, x0, y0)
    top = y0 + finger
    drain, source = LINES[model]
    middle = y0 + finger / 2
    lines = {"drain_a": (y0 + LINE_EDGE, y0 + LINE_EDGE + drain),
             "source": (middle - source / 2, middle + source / 2),
             "drain_b": (top - LINE_EDGE - drain, top - LINE_EDGE)}
    # Each drain line stops at its last drain on the far side from its tap, two strips
    # short of the row's end; the source line runs the whole row.
    kit.rect(cell, "Metal2", strip_x(x0, 0) - PAD, lines["source"][0], strip_x(x0, fingers) + PAD, lines["source"][1])
    kit.rect(cell, "Metal2", strip_x(x0, 0) - PAD, lines["drain_a"][0], strip_x(x0, fingers - 4) + PAD,
             lines["drain_a"][1])
    kit.rect(cell, "Metal2", strip_x(x0, 4) - PAD, lines["drain_b"][0], strip_x(x0, fingers) + PAD, lines["drain_b"][1])

    # Sources and outer strips on the source line, drains on their own. Each
    # strip is contacted only under its own line, so no drain's Metal1 runs
    # beside a source's.
    for index in range(fingers + 1):
        if index % 2 or index in (0, fingers):
            key = "source"
        else:
            key = "drain_a" if (index // 2 - 1) % 2 == 0 else "drain_b"
        centre = strip_x(x0, index)
        low, high = lines[key]
        kit.cuts(cell, "Metal1", centre - PAD, low, centre + PAD, high)
        count = int((high - low - 0.1 + CONTACT_PITCH - CONTACT) / CONTACT_PITCH + 1e-9)
        first = 0.5 * (low + high) - 0.5 * (count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT))
        for number in range(count):
            y = first + number * CONTACT_PITCH
            kit.rect(cell, "Cont", centre - CONTACT / 2, y, centre + CONTACT / 2, y + CONTACT)

    # gate bridges, A above and B below
    bars = {"gate_a": [], "gate_b": []}
    for unit in range(units):
        first = 1 + 2 * unit
        above = unit % 2 == 0
        centre = strip_x(x0, first + 1)
        left = x0 + 0.34 + PITCH * first
        right = left + PITCH + 0.13
        if above:
            kit.rect(cell, "GatPoly", left, top + 0.07, right, top + 0.48)
            kit.rect(cell, "Cont", centre - 0.08, top + 0.25, centre + 0.08, top + 0.41)
            bars["gate_a"].append(centre)
        else:
            kit.rect(cell, "GatPoly", left, y0 - 0.48, right, y0 - 0.07)
            kit.rect(cell, "Cont", centre - 0.08, y0 - 0.41, centre + 0.08, y0 - 0.25)
            bars["gate_b"].append(centre)
    gate_a = (min(bars["gate_a"]) - 0.18, top + 0.2, max(bars["gate_a"]) + 0.18, top + 0.46)
    gate_b = (min(bars["gate_b"]) - 0.18, y0 - 0.46, max(bars["gate_b"]) + 0.18, y0 - 0.2)
    kit.rect(cell, "Metal1", *gate_a)
    kit.rect(cell, "Metal1", *gate_b)
    if cross_coupled:
        # Each gate bar is the net of the drain line beside it, so the line is widened over
        # the bar and tied to it all along: the bar then adds no edge of its own.
        for bar, line, side in ((gate_a, lines["drain_b"], 1), (gate_b, lines["drain_a"], -1)):
            low, high = (bar[1] - 0.015, bar[3] + 0.015)
            kit.cuts(cell, "Metal1", bar[0], low, bar[2], high)
            span = (line[1], high) if side > 0 else (low, line[0])
            kit.rect(cell, "Metal2", bar[0], span[0], bar[2], span[1])

    # dummies, tied to the outer strips: the left one contacted above, the right one below
    for finger_index, strip, y1, y2 in ((0, 0, top + 0.07, top + 0.48),
                                        (fingers - 1, fingers, y0 - 0.48, y0 - 0.07)):
        poly = x0 + 0.34 + PITCH * finger_index + 0.065
        pad_low, pad_high = (top + 0.2, top + 0.46) if strip == 0 else (y0 - 0.46, y0 - 0.2)
        kit.rect(cell, "GatPoly", poly - 0.15, y1, poly + 0.15, y2)
        kit.rect(cell, "Cont", poly - 0.08, pad_low + 0.05, poly + 0.08, pad_high - 0.05)
        kit.rect(cell, "Metal1", poly - 0.18, pad_low, poly + 0.18, pad_high)
        outer = strip_x(x0, strip)
        kit.rect(cell, "Metal1", outer - 0.08, min(pad_low, lines["source"][0]),
                 outer + 0.08, max(pad_high, lines["source"][1]))
    return x0, lines, gate_a, gate_b


# heights of the parts, from the bottom of the block
VGP_LINE = (0.2, 0.6)
VARACTOR = 1.0
VARICAP_GAP = 1.02       # between the two varicap cells, for 1.5 um between their nBuLay
NMOS_Y = 19.6
PMOS_Y = 26.2
COUPLING = (6.0, 8.0)     # XCN and XCP MIM bottom and size
COUPLING_X = 13.0         # inner edge of their MIMs
RHIGH_X = 23.5
GATE_ROUTE = 12.4         # inner edge of the Metal3 routes from the MIM bottom plates
VSS_RAIL = 58.0
VTOP_PAD = (52.0, 56.0)
WELL_TAP = 0.56           # PMOS well taps, this far out from the row's ends
BAR = (4.0, 6.0)          # tank bars on TopMetal1 under the trunks, from the axis
TAP_X = (4.27, 5.73)      # drain lines' via stacks up to the tank bars
GATE_STACK = (5.8, 7.3)   # varicap gates' stacks, just outside the cells and joined to the bars on TopMetal1
TAP_HEIGHT = 0.77  # VTOP from the PMOS well tap down to the source line
EDGE = 50.0


def draw(layout):
    cell = layout.create_cell("pair")

    # Varactor as two one-finger cells across the axis, G1 on the TANKP side, the upper
    # one mirrored so that their wells' contacts face each other. One two-finger cell
    # puts three G1 straps beside G2 straps, two cells only two: about 1 fF less across.
    varactor = kit.device(layout, "SVaricap", w="9.74u", l="0.3u", Nx=1)
    box = varactor.dbbox()
    middle = 0.5 * (box.bottom + box.top)
    upper = VARACTOR + box.right + VARICAP_GAP
    for trans in (kit.db.Trans(3, False, kit.um(-middle), kit.um(VARACTOR + box.right)),
                  kit.db.Trans(1, True, kit.um(-middle), kit.um(upper))):
        cell.insert(kit.db.CellInstArray(varactor.cell_index(), trans))

    # G1 and G2 bars land at |x| 5.115 to 5.375, 0.59 to 1.4 um in from each cell's well contact side
    for gate_low, gate_high in ((VARACTOR + box.right - 1.56, VARACTOR + box.right - 0.75),
                                (upper + 0.75, upper + 1.56)):
        centre = 0.5 * (gate_low + gate_high)
        for sign in (-1, 1):
            kit.rect(cell, "Metal1", sign * 5.115, gate_low, sign * GATE_STACK[1], gate_high)
            kit.stack(cell, "Metal1", "TopMetal1", sign * GATE_STACK[0], centre - 0.82, sign * GATE_STACK[1],
                      centre + 0.82)
            kit.rect(cell, "TopMetal1", sign * BAR[0], centre - 0.82, sign * GATE_STACK[1], centre + 0.82)

    # wells' contacts joined between the cells, out to the edge as VTUNE
    contacts = (VARACTOR + box.right - 0.49, upper + 0.49)
    kit.rect(cell, "Metal1", -0.48, contacts[0], 0.48, contacts[1])
    tune = (0.5 * sum(contacts) - 0.145, 0.5 * sum(contacts) + 0.145)
    kit.cuts(cell, "Metal1", -0.3, tune[0], 0.3, tune[1])
    kit.rect(cell, "Metal2", -EDGE, tune[0], 0.3, tune[1])

    # band capacitor in the halves' place under the tank bars
    band_pins = band.draw(layout, cell, upper + box.right)

    # pairs
    nmos_x0, nmos_lines, nmos_a, nmos_b = interdigitated(cell, "nmos", NMOS_UNITS, NMOS_FINGER, NMOS_Y, None, True)
    pmos_x0, pmos_lines, pmos_a, pmos_b = interdigitated(cell, "pmos", PMOS_UNITS, PMOS_FINGER, PMOS_Y, None)
    for x0, lines, gate_a, gate_b, top in ((nmos_x0, nmos_lines, nmos_a, nmos_b, NMOS_Y + NMOS_FINGER),
                                          (pmos_x0, pmos_lines, pmos_a, pmos_b, PMOS_Y + PMOS_FINGER)):
        # drain A and the bridge bar of B are TANKP, on the left; the rest mirrored
        low = lines["drain_a"]
        kit.rect(cell, "Metal2", -TAP_X[1], low[0], x0 + 0.2, low[1])
        drain_tap(cell, -TAP_X[1], -TAP_X[0], low[1])
        high = lines["drain_b"]
        kit.rect(cell, "Metal2", -x0 - 0.2, high[0], TAP_X[1], high[1])
        drain_tap(cell, TAP_X[0], TAP_X[1], high[0] + TAP_HEIGHT)

    # NMOS sources: the VSS rail, with a tie at each end of the row, and the band capacitor's VSS up to it
    source = nmos_lines["source"]
    kit.rect(cell, "Metal2", -VSS_RAIL, source[0], VSS_RAIL, source[1])
    _, x1, drop, x2, _ = band_pins.pop("VSS_DROP")[0]
    kit.rect(cell, "Metal3", x1, drop - 0.15, x2, 0.5 * sum(source) + 0.15)
    band.via(cell, "Via2", 0.5 * (x1 + x2), 0.5 * sum(source))
    tap = kit.device(layout, "ptap1", w="1u", l=f"{NMOS_FINGER}u")
    for sign in (-1, 1):
        kit.place(cell, tap, sign * 10.5 - 0.5, NMOS_Y)
        kit.cuts(cell, "Metal1", sign * 10.5 - 0.42, source[0], sign * 10.5 + 0.42, source[1])

    # PMOS well with a tap at each end of the row on the source line, so both drain
    # lines see the same VTOP; the sources run out to the pads at both sides
    top = PMOS_Y + PMOS_FINGER
    vtop = pmos_lines["source"]
    middle = 0.5 * sum(vtop)
    well_tap = kit.device(layout, "ntap1", w="1u", l="1u")
    reach = -pmos_x0 + WELL_TAP + 1.0 + 0.24
    kit.rect(cell, "NWell", -reach, PMOS_Y - 0.9, reach, top + 0.6)
    for sign in (-1, 1):
        x1 = sign * (-pmos_x0 + WELL_TAP)
        x2 = x1 + sign * 1.0
        kit.place(cell, well_tap, min(x1, x2), middle - 0.5)
        kit.cuts(cell, "Metal1", min(x1, x2), vtop[0], max(x1, x2), vtop[1])
    pad = (vtop[0] - 0.55, vtop[1] + 0.55)
    for sign in (-1, 1):
        kit.rect(cell, "Metal2", 0, vtop[0], sign * VTOP_PAD[1], vtop[1])
        kit.stack(cell, "Metal2", "TopMetal1", sign * VTOP_PAD[0], pad[0], sign * VTOP_PAD[1], pad[1])

    # coupling capacitors: XCN (TANKP to GATEN) left, XCP (TANKN to GATEP) right
    coupling = kit.device(layout, "cmim", w=f"{COUPLING[1]}u", l=f"{COUPLING[1]}u")
    resistor = kit.device(layout, "rhigh", w="0.5u", l="8u")
    cap_top = COUPLING[0] + COUPLING[1]
    for sign, bar, reach in ((-1, pmos_b, pmos_b), (1, pmos_a, pmos_a)):
        left = -COUPLING_X - COUPLING[1] if sign < 0 else COUPLING_X
        kit.place(cell, coupling, left, COUPLING[0])
        route = sorted((sign * GATE_ROUTE, sign * (GATE_ROUTE + 0.6)))
        # bottom plate down to Metal3, up beside the rows to the gate bar
        kit.stack(cell, "Metal3", "Metal5", route[0], cap_top - 1.0, route[1], cap_top - 0.2)
        kit.rect(cell, "Metal3", route[0], cap_top - 1.0, route[1], bar[3] + 0.05)
        kit.stack(cell, "Metal1", "Metal3", route[0], bar[1] - 0.05, route[1], bar[3] + 0.05)
        if sign < 0:
            kit.rect(cell, "Metal1", route[0], bar[1], bar[2], bar[3])
        else:
            kit.rect(cell, "Metal1", bar[0], bar[1], route[1], bar[3])

        # gate bias resistor: its upper end to the plate's route, its lower end to VGP
        x = sign * RHIGH_X - 0.25
        kit.place(cell, resistor, x, COUPLING[0])
        upper = COUPLING[0] + 8.15
        kit.stack(cell, "Metal1", "Metal3", x + 0.02, upper, x + 0.48, upper + 0.26 + 0.1)
        kit.rect(cell, "Metal3", x + 0.25, upper, sign * (GATE_ROUTE + 0.3), upper + 0.36)
        lower = COUPLING[0] - 0.41
        kit.rect(cell, "Metal1", x + 0.02, VGP_LINE[0], x + 0.48, lower + 0.26)
        kit.cuts(cell, "Metal1", x + 0.02, VGP_LINE[0], x + 0.48, VGP_LINE[1])
    kit.rect(cell, "Metal2", -RHIGH_X - 0.25, VGP_LINE[0], EDGE, VGP_LINE[1])

    # tank bars on TopMetal1 under the trunks, and straps out to the coupling capacitors
    plane_top = top + 0.9
    for sign in (-1, 1):
        kit.rect(cell, "TopMetal1", sign * BAR[0], VARACTOR + 0.3, sign * BAR[1], plane_top)
        kit.rect(cell, "TopMetal1", sign * BAR[0], COUPLING[0] + 5.5, sign * (COUPLING_X + 1.0), COUPLING[0] + 7.5)
    pins = {
        "TANKP": [("TopMetal1", -BAR[1], VARACTOR + 0.3, -BAR[0], plane_top)],
        "TANKN": [("TopMetal1", BAR[0], VARACTOR + 0.3, BAR[1], plane_top)],
        "VSS": [("Metal2", -VSS_RAIL, source[0], VSS_RAIL, source[1])],
        "VTOP": [("TopMetal1", -VTOP_PAD[1], pad[0], -VTOP_PAD[0], pad[1]),
                 ("TopMetal1", VTOP_PAD[0], pad[0], VTOP_PAD[1], pad[1])],
        "VGP": [("Metal2", EDGE - 0.5, VGP_LINE[0], EDGE, VGP_LINE[1])],
        "VTUNE": [("Metal2", -EDGE, tune[0], -EDGE + 0.5, tune[1])],
    }
    pins["VSS"] += band_pins.pop("VSS", [])
    pins.update(band_pins)
    return cell, pins


def main():
    kit.standalone("pair", draw)


if __name__ == "__main__":
    main()
