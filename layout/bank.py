"""Capacitor bank of the VCO core: 63 switched units on an 8 x 8 common-centroid array."""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit  # noqa: E402

BITS = 6
SIZE = 8

# Bit of each site, top row first; "-" is the empty 64th site. Columns pair up about
# their TANKP lines and partners hold the same bit, because the CP stacks of a pair
# still see each other faintly on the lower metals. Bit 1 shares its two pairs with
# bit 0 and the empty site. The plan is point-symmetric about the array centre.
# Units in the top and bottom rows miss the TopMetal1 of a row beside them, so those
# rows hold 4, 4 and 8 units of bits 3, 4 and 5, which leaves the error of that on
# the 7 to 8 carry alone.
PLAN = [
    "55443355",
    "55554455",
    "55445555",
    "4422-133",
    "33102244",
    "55554455",
    "55445555",
    "55334455",
]

# Unit site, drawn with CP on the left and CN on the right between two tank lines.
# Each plate sees its own tank line on the outside, grounded screens above and
# below, and the other plate of its unit across the bit-line band in the middle.
PITCH_X = 11.1
PITCH_Y = 5.65
MIM = 1.75
RING = 0.6
PLATE = MIM + 2 * RING
LINE = 0.3           # tank line on Metal5 down every column boundary
LINE_PAD = 0.62      # under each TopVia1
SIDE = 1.0           # plate to tank line
SCREEN = 0.3         # Metal5 screen on VSS between rows
PLATE_X = LINE / 2 + SIDE
PLATE_Y = SCREEN + 1.2
MIDDLE = PLATE_Y + PLATE / 2
BRIDGE = 0.82        # half height of the TopMetal1 bridge from a MIM to its line
VIA_REACH = 0.63     # TopMetal1 past the TopVia1 centre

# Band in the middle of a site: BANK k on Metal2 under ONB k on Metal3, with VSS and
# VDD on the outer tracks. The ONB lines are not an AC ground at 5 GHz (bit 0's
# inverter is several kohm), so they are kept one track further from the plates.
TRACK_PITCH = 0.41
TRACK_WIDTH = 0.2
TRACK_X = PITCH_X / 2 - (7 * TRACK_PITCH + TRACK_WIDTH) / 2
VSS_TRACK = 0
VDD_TRACK = 7

# wire heights inside a site
VDD_LOW_Y = 0.5      # NMOS pull gates
ONB_Y = 1.0          # ONB bars, clear of the plates
PTAP_Y = 1.6
NMOS_Y = 1.6
PMOS_Y = 4.05
SWITCH_X = 7.3       # Activ of the switch, under the CN plate
SWITCH_Y = 2.11
GATE_Y = 4.1         # switch gate wire across the band
VSS_Y = 4.83         # PMOS pull gates
VDD_HIGH_Y = 5.3     # well ties

# block from the bottom: rails, bit buses, sites, tank buses
RAIL = 1.0
VDD_RAIL = (1.4, 2.4)
BANK_BUS_Y = 2.8
ONB_BUS_Y = BANK_BUS_Y + BITS * TRACK_PITCH + 0.25
ROW_Y = 8.2
ARRAY_TOP = ROW_Y + SIZE * PITCH_Y + SCREEN
LINE_X = -41.15      # first column boundary; the bit drivers sit to its left
VSS_REACH = 58.0
VDD_REACH = 55.0
PIN_X = -48.0

# Tank buses above the array. TANKN's lines pass under the TANKP bus on Metal5
# and meet on a Metal5 bus above it, so both trunks land at the top.
P_BUS_Y = ROW_Y + (SIZE - 1) * PITCH_Y + PLATE_Y + PLATE + 3.0
P_ZONE = (-9.0, -4.0)
N_ZONE = (4.0, 9.0)
LANDING = 2.9
N_PAD_Y = P_BUS_Y + 1.64 + 2.24
N_BUS_Y = N_PAD_Y + 0.9


def put(parent, child, x, y, rotation=0, mirror=False):
    """Instance with rotation in quarter turns; mirror flips about the x axis first."""
    trans = db.Trans(rotation, mirror, kit.um(x), kit.um(y))
    return parent.insert(db.CellInstArray(child.cell_index(), trans))


def via(cell, name, x, y):
    """One cut of a 0.19 um via layer centred at (x, y)."""
    kit.rect(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def pad(cell, name, x, y, half=0.145):
    kit.rect(cell, name, x - half, y - half, x + half, y + half)


def track(index):
    """Left edge of band track index in the site's own frame."""
    return TRACK_X + index * TRACK_PITCH


def bit_track(bit):
    return bit + 1


def sites():
    """(row, column, bit) of every site, bit None for the empty one."""
    for top_down, text in enumerate(PLAN):
        for index, char in enumerate(text):
            yield SIZE - 1 - top_down, index, None if char == "-" else int(char)


def check_plan():
    """Every bit has 2^k units with its centroid on the array centre, and partners share a bit."""
    centre = (SIZE - 1) / 2
    bits = {(r, c): bit for r, c, bit in sites()}
    spare = [place for place, bit in bits.items() if bit is None]
    assert len(spare) == 1
    for bit in range(BITS):
        places = [place for place, b in bits.items() if b == bit]
        assert len(places) == 2 ** bit, bit
        # A single unit can't sit on the centre of an even array, so bit 0 pairs with the empty site.
        if bit == 0:
            places += spare
        for dim in (0, 1):
            assert abs(sum(p[dim] for p in places) / len(places) - centre) < 1e-9, bit

    # Only bit 1 may face a partner of another bit, the bit 0 unit or the empty site.
    for (r, c), bit in bits.items():
        partner = bits[(r, c ^ 1)]
        assert partner == bit or {bit, partner} in ({1, 0}, {1, None}), (r, c)


# array frame

def boundary(index):
    """x of column boundary index; even boundaries carry TANKN, odd ones TANKP."""
    return LINE_X + index * PITCH_X


def turned(column):
    """Even columns are turned half round, so that CN faces a TANKN line on both sides.

    A turn rather than a mirror puts each column's plate stacks at other heights than
    its neighbours', so that they don't face each other on the lower metals.
    """
    return column % 2 == 0


def site_x(column, x):
    """Block x of x in the site frame of a column."""
    left = boundary(column)
    return left + PITCH_X - x if turned(column) else left + x


def track_span(column, index):
    a, b = site_x(column, track(index)), site_x(column, track(index) + TRACK_WIDTH)
    return min(a, b), max(a, b)


def track_centre(column, index):
    return sum(track_span(column, index)) / 2


def site_y(column, index, y):
    """Block y of y in the site frame of a row; a site is symmetric about its MIMs' centre."""
    return row(index) + (2 * MIDDLE - y if turned(column) else y)


def row(index):
    """Block y of the bottom of a row, its screen."""
    return ROW_Y + index * PITCH_Y


# unit site

def half(layout, cell, flip):
    """Pulls, ONB spine, NWell and ties of one plate; flip draws the CN half."""
    def x(value):
        return PITCH_X - value if flip else value

    def box(name, x1, y1, x2, y2):
        kit.rect(cell, name, x(x1), y1, x(x2), y2)

    def dot(name, px, py, size=0.145):
        pad(cell, name, x(px), py, size)

    nmos = kit.device(layout, "nmos", w="0.15u", l="0.13u", ng=1)
    pmos = kit.device(layout, "pmos", w="0.15u", l="1u", ng=1)
    kit.place(cell, nmos, x(2.47), NMOS_Y, mirror=flip)
    kit.place(cell, pmos, x(1.6), PMOS_Y, mirror=flip)

    # Sources go outward onto an ONB spine, which screens this plate's wiring from the
    # next column's on the lower metals, where the tank line does not reach.
    box("Metal1", 1.25, ONB_Y - 0.155, 1.41, PMOS_Y + 0.255)
    box("Metal1", 1.25, ONB_Y - 0.155, 2.70, NMOS_Y + 0.255)
    box("Metal1", 1.25, PMOS_Y + 0.045, 1.83, PMOS_Y + 0.255)
    via(cell, "Via1", x(1.5), ONB_Y)
    box("Metal2", 1.355, ONB_Y - 0.145, 3.39, ONB_Y + 0.145)
    via(cell, "Via2", x(3.19), ONB_Y)
    dot("Metal3", 3.19, ONB_Y, 0.2)
    via(cell, "Via3", x(3.19), ONB_Y)

    # NMOS gate down to the low VDD wire
    box("GatPoly", 2.84, VDD_LOW_Y, 2.97, NMOS_Y)
    box("GatPoly", 2.755, VDD_LOW_Y - 0.15, 3.055, VDD_LOW_Y + 0.15)
    box("Cont", 2.825, VDD_LOW_Y - 0.08, 2.985, VDD_LOW_Y + 0.08)

    # PMOS gate up to the VSS wire
    box("GatPoly", 2.1, PMOS_Y + 0.35, 2.4, VSS_Y + 0.15)
    box("Cont", 2.17, VSS_Y - 0.08, 2.33, VSS_Y + 0.08)

    # well tie above the PMOS; the kit's ntap1 would add nBuLay, which wants 1 um to the NMOS
    box("NWell", 1.29, PMOS_Y - 0.31, 3.65, VDD_HIGH_Y + 0.49)
    box("Activ", 2.87, VDD_HIGH_Y - 0.18, 3.23, VDD_HIGH_Y + 0.18)
    box("Cont", 2.97, VDD_HIGH_Y - 0.08, 3.13, VDD_HIGH_Y + 0.08)


def plates(cell):
    """Drains of the pulls and of the switch onto each plate's spine and stack.

    Plate metal on Metal2 to Metal4 sees other units' unless a grounded line lies
    between, so both stacks sit where the ONB bars of the rows above and below
    cover them, and the turned columns keep them from facing across a boundary.
    """
    # PLATEP: both pull drains on one spine under the CP MIM, with the stack
    kit.rect(cell, "Metal1", 3.11, NMOS_Y + 0.045, 3.27, PMOS_Y + 0.255)
    kit.stack(cell, "Metal1", "Metal5", 3.1, 2.2, 3.4, 2.7)

    # PLATEN: stack on the switch's upper source contact, short links to the pulls
    contact = SWITCH_X + 0.625
    top = SWITCH_Y + 1.17
    kit.stack(cell, "Metal1", "Metal5", contact - 0.15, top - 0.05, contact + 0.15, top + 0.45)
    kit.rect(cell, "Metal1", contact - 0.13, top + 0.3, contact + 0.15, PMOS_Y + 0.255)
    kit.rect(cell, "Metal1", SWITCH_X + 1.43, SWITCH_Y + 0.05, SWITCH_X + 1.59, top + 0.1)
    kit.rect(cell, "Metal1", PITCH_X - 3.27, NMOS_Y + 0.045, PITCH_X - 3.11, SWITCH_Y + 0.25)


def switch_device(layout):
    """The kit's ng=2 switch with one contact and a short Metal1 pad per strip.

    The PCell's full-length Metal1 strips put 0.26 fF between drain and source,
    more than the rest of the unit's wiring, so we copy its diffusion, gates and
    markers and contact each strip once in the middle.
    """
    device = kit.device(layout, "nmos", w="2.5u", l="0.13u", ng=2)
    cell = layout.create_cell("bank_switch")
    dropped = {kit.LAYERS["Metal1"], kit.LAYERS["Cont"], (8, 2)}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) not in dropped:
            cell.shapes(index).insert(db.Region(device.begin_shapes_rec(index)))
    for strip in range(3):
        x = 0.15 + 0.51 * strip
        pad(cell, "Cont", x, 0.625, 0.08)
        pad(cell, "Metal1", x, 0.625, 0.13)
    return cell


def switch(layout, cell):
    """Switch under the CN plate: sources (PLATEN) on the spine, drain (PLATEP) across the band."""
    put(cell, switch_device(layout), SWITCH_X + 1.25, SWITCH_Y, rotation=1)
    strip = [SWITCH_Y + 0.15 + 0.51 * index for index in range(3)]
    contact = SWITCH_X + 0.625

    # The drain wire is the only plate metal under the band.
    kit.rect(cell, "Metal1", 3.11, strip[1] - 0.08, contact + 0.13, strip[1] + 0.08)
    for y in (strip[0], strip[2]):
        kit.rect(cell, "Metal1", contact - 0.13, y - 0.1, SWITCH_X + 1.59, y + 0.1)

    # gates joined on the left and contacted on the gate wire
    left = SWITCH_X - 0.31
    kit.rect(cell, "GatPoly", left, SWITCH_Y + 0.34, SWITCH_X - 0.17, GATE_Y - 0.15)
    kit.rect(cell, "GatPoly", left - 0.085, GATE_Y - 0.15, left + 0.215, GATE_Y + 0.15)
    kit.rect(cell, "Cont", left - 0.015, GATE_Y - 0.08, left + 0.145, GATE_Y + 0.08)
    kit.rect(cell, "Metal1", left - 0.065, GATE_Y - 0.145, left + 0.195, GATE_Y + 0.145)

    # The wire spans the whole band in every site, so that each unit's plates see the
    # same BANK metal whichever bit it belongs to.
    kit.rect(cell, "Metal1", track(0) - 0.045, GATE_Y - 0.145, track(7) + TRACK_WIDTH + 0.045, GATE_Y + 0.145)


def unit(layout):
    """The site every unit uses: two MIMs, switch, four pulls, ties and wires, but no bit taps."""
    cell = layout.create_cell("bank_site")
    cap = kit.device(layout, "cmim", w=f"{MIM}u", l=f"{MIM}u")
    for flip in (False, True):
        left = PITCH_X - PLATE_X - PLATE if flip else PLATE_X
        kit.place(cell, cap, left + RING, PLATE_Y + RING)
        # bridge from the MIM's own TopMetal1 out over the tank line's TopVia1
        if flip:
            x1, x2 = left + RING + 0.245, PITCH_X + VIA_REACH
        else:
            x1, x2 = -VIA_REACH, left + RING + MIM - 0.245
        kit.rect(cell, "TopMetal1", x1, MIDDLE - BRIDGE, x2, MIDDLE + BRIDGE)
        half(layout, cell, flip)
    switch(layout, cell)
    plates(cell)

    # supplies and the ONB bar, each one wire across the site
    vss, vdd = track(VSS_TRACK) + TRACK_WIDTH / 2, track(VDD_TRACK) + TRACK_WIDTH / 2
    kit.rect(cell, "Metal1", 2.755, VDD_LOW_Y - 0.13, PITCH_X - 2.755, VDD_LOW_Y + 0.13)
    via(cell, "Via1", vdd, VDD_LOW_Y)
    kit.rect(cell, "Metal1", 2.12, VSS_Y - 0.13, PITCH_X - 2.12, VSS_Y + 0.13)
    via(cell, "Via1", vss, VSS_Y)
    kit.rect(cell, "Metal1", 2.9, VDD_HIGH_Y - 0.13, PITCH_X - 2.9, VDD_HIGH_Y + 0.13)
    via(cell, "Via1", vdd, VDD_HIGH_Y)
    kit.rect(cell, "Metal4", 3.045, ONB_Y - 0.145, PITCH_X - 3.045, ONB_Y + 0.145)

    # substrate tie under the VSS track
    pad(cell, "Activ", vss, PTAP_Y, 0.18)
    pad(cell, "pSD", vss, PTAP_Y, 0.26)
    pad(cell, "Cont", vss, PTAP_Y, 0.08)
    pad(cell, "Metal1", vss, PTAP_Y, 0.155)
    via(cell, "Via1", vss, PTAP_Y)
    return cell


def taps(cell, column, index, bit):
    """ON and ONB vias of one site onto the lines of its bit."""
    centre = track_centre(column, bit_track(bit))
    via(cell, "Via1", centre, site_y(column, index, GATE_Y))
    via(cell, "Via3", centre, site_y(column, index, ONB_Y))


# tank lines, screens, bit lines

def tank(cell):
    """Tank lines with a TopVia1 at every row, the TANKP bus on TopMetal1 and the TANKN bus on Metal5."""
    for index in range(SIZE + 1):
        x = boundary(index)
        top = P_BUS_Y + 1.64 if index % 2 else N_BUS_Y + LINE_PAD
        kit.rect(cell, "Metal5", x - LINE / 2, row(0), x + LINE / 2, top)
        for number in range(SIZE):
            y = row(number) + MIDDLE
            pad(cell, "Metal5", x, y, LINE_PAD / 2)
            pad(cell, "TopVia1", x, y, 0.21)
        if index % 2:
            y = P_BUS_Y + 0.82
            pad(cell, "Metal5", x, y, LINE_PAD / 2)
            pad(cell, "TopVia1", x, y, 0.21)

    # Every TopVia1 on a line lies under a bridge of a column beside it, the outer lines' too.
    kit.rect(cell, "TopMetal1", boundary(1) - 0.82, P_BUS_Y, boundary(SIZE - 1) + 0.82, P_BUS_Y + 1.64)
    kit.rect(cell, "TopMetal1", P_ZONE[0], P_BUS_Y, P_ZONE[1], P_BUS_Y + LANDING)
    kit.rect(cell, "Metal5", boundary(0) - LINE_PAD / 2, N_BUS_Y, boundary(SIZE) + LINE_PAD / 2, N_BUS_Y + LINE_PAD)
    kit.rect(cell, "TopMetal1", N_ZONE[0], N_PAD_Y, N_ZONE[1], N_PAD_Y + LANDING)
    for number in range(4):
        pad(cell, "TopVia1", N_ZONE[0] + 1.0 + number, N_BUS_Y + LINE_PAD / 2, 0.21)
    return {"TANKP": [("TopMetal1", P_ZONE[0], round(P_BUS_Y, 3), P_ZONE[1], round(P_BUS_Y + LANDING, 3))],
            "TANKN": [("TopMetal1", N_ZONE[0], round(N_PAD_Y, 3), N_ZONE[1], round(N_PAD_Y + LANDING, 3))]}


def screens(cell):
    """A VSS screen below and above every row of plates, tied down to the VSS track of its column."""
    for column in range(SIZE):
        x1, x2 = sorted((site_x(column, PLATE_X), site_x(column, PITCH_X - PLATE_X)))
        centre = track_centre(column, VSS_TRACK)
        for index in range(SIZE + 1):
            y = row(index)
            kit.rect(cell, "Metal5", x1, y, x2, y + SCREEN)
            middle = y + SCREEN / 2
            # The pads reach out of the band, under no plate, to make their area.
            outer = site_x(column, track(VSS_TRACK) - 0.52)
            for name in ("Metal3", "Metal4"):
                kit.rect(cell, name, min(centre, outer) - 0.1, middle - 0.145, max(centre, outer) + 0.1,
                         middle + 0.145)
            for name in ("Via2", "Via3", "Via4"):
                via(cell, name, centre, middle)


def lines(cell):
    """Band tracks of every column, the bit buses and the rails."""
    bank_bus = [BANK_BUS_Y + k * TRACK_PITCH for k in range(BITS)]
    onb_bus = [ONB_BUS_Y + k * TRACK_PITCH for k in range(BITS)]
    top = ARRAY_TOP + 0.3
    for column in range(SIZE):
        x1, x2 = track_span(column, VDD_TRACK)
        kit.rect(cell, "Metal2", x1, VDD_RAIL[0], x2, top)

        # VSS drops to Metal1 under the VDD rail
        x1, x2 = track_span(column, VSS_TRACK)
        centre = (x1 + x2) / 2
        low = VDD_RAIL[1] + 0.42
        kit.rect(cell, "Metal2", x1, low - 0.155, x2, top)
        kit.rect(cell, "Metal1", centre - 0.155, 0.345, centre + 0.155, low + 0.155)
        via(cell, "Via1", centre, low)
        via(cell, "Via1", centre, 0.5)

        for k in range(BITS):
            x1, x2 = track_span(column, bit_track(k))
            centre = (x1 + x2) / 2
            kit.rect(cell, "Metal2", x1, bank_bus[k] - 0.045, x2, top)
            kit.rect(cell, "Metal3", x1, onb_bus[k] - 0.045, x2, top)
            via(cell, "Via2", centre, bank_bus[k] + TRACK_WIDTH / 2)
            via(cell, "Via3", centre, onb_bus[k] + TRACK_WIDTH / 2)

    end = max(track_span(column, bit_track(BITS - 1))[1] for column in range(SIZE)) + 0.05
    for k in range(BITS):
        kit.rect(cell, "Metal3", DROP_X + k * TRACK_PITCH - 0.15, bank_bus[k], end, bank_bus[k] + TRACK_WIDTH)
        kit.rect(cell, "Metal4", RISER_X + k * TRACK_PITCH - 0.15, onb_bus[k], end, onb_bus[k] + TRACK_WIDTH)
    kit.rect(cell, "Metal2", -VSS_REACH, 0, VSS_REACH, RAIL)
    kit.rect(cell, "Metal2", -VDD_REACH, VDD_RAIL[0], VDD_REACH, VDD_RAIL[1])
    return bank_bus, onb_bus


# bit drivers: NMOS left of the gate spine, PMOS right of it in one NWell
SPINE_X = -45.3
DRIVER_Y = 8.6
DRIVER_GAP = 2.2
FINGER = 2.0  # widest driver finger, as in cells/gen_bank.py
DROP_X = -47.85  # BANK k drop on Metal4
RISER_X = -44.6  # ONB k riser on Metal3
VSS_SPINE = (-47.9, -47.5)
VDD_SPINE = (-42.35, -41.95)


def driver_sizes(bit):
    """(finger, fingers) of the NMOS and of the PMOS of one bit's inverter."""
    sizes = []
    for width in (0.5 * 2 ** bit, 2 ** bit):
        count = max(1, round(width / FINGER))
        sizes.append((width / count, count))
    return sizes


def driver_bottoms():
    """Activ bottom of each bit's inverter, stacked upwards from bit 0."""
    bottoms = [DRIVER_Y]
    for bit in range(BITS - 1):
        fingers = max(count for _, count in driver_sizes(bit))
        bottoms.append(bottoms[-1] + 0.51 * fingers + 0.3 + DRIVER_GAP)
    return bottoms


def strips(cell, device, right, bottom, fingers):
    """Rotated PCell with its Activ's right edge at x = right; returns the y of each S/D strip."""
    put(cell, device, right, bottom, rotation=1)
    return [bottom + 0.15 + 0.51 * index for index in range(fingers + 1)]


def driver(layout, cell, bit, bottom, bank_bus, onb_bus):
    """Inverter of bit k: BANK k in from the pin stub, ONB k down to its bus line."""
    (n_finger, n_count), (p_finger, p_count) = driver_sizes(bit)
    nmos = kit.device(layout, "nmos", w=f"{n_finger * n_count:g}u", l="0.13u", ng=n_count)
    pmos = kit.device(layout, "pmos", w=f"{p_finger * p_count:g}u", l="0.13u", ng=p_count)
    n_right = SPINE_X
    p_left = SPINE_X + 0.62
    n_strips = strips(cell, nmos, n_right, bottom, n_count)
    p_strips = strips(cell, pmos, p_left + p_finger, bottom, p_count)
    top = bottom + 0.51 * max(n_count, p_count) + 0.3

    # gate spine in poly, its contact under the devices
    kit.rect(cell, "GatPoly", n_right + 0.07, bottom - 0.49, n_right + 0.37, top - 0.04)
    for index in range(p_count):
        y = bottom + 0.34 + 0.51 * index
        kit.rect(cell, "GatPoly", n_right + 0.3, y, p_left - 0.1, y + 0.13)
    gate_y = bottom - 0.27
    kit.rect(cell, "Cont", n_right + 0.14, gate_y - 0.08, n_right + 0.30, gate_y + 0.08)
    kit.stack(cell, "Metal1", "Metal3", n_right + 0.07, gate_y - 0.35, n_right + 0.37, gate_y + 0.15)

    # BANK k: pin stub, gate wire, drop to its bus line
    drop = DROP_X + bit * TRACK_PITCH
    stub = max(drop + 0.15, PIN_X + 0.6)
    kit.rect(cell, "Metal2", PIN_X, gate_y - 0.15, stub, gate_y + 0.15)
    kit.rect(cell, "Metal3", drop - 0.15, gate_y - 0.15, n_right + 0.37, gate_y + 0.15)
    via(cell, "Via2", drop, gate_y)
    via(cell, "Via3", drop, gate_y)
    kit.rect(cell, "Metal4", drop - 0.1, bank_bus[bit] - 0.045, drop + 0.1, gate_y + 0.145)
    via(cell, "Via3", drop, bank_bus[bit] + TRACK_WIDTH / 2)

    # sources to the spines, drains to a Metal2 bar over each device
    joint = top + 0.35
    for strips_y, left, right, finger, spine in (
            (n_strips, n_right - n_finger, n_right, n_finger, VSS_SPINE),
            (p_strips, p_left, p_left + p_finger, p_finger, VDD_SPINE)):
        bar = (left + right) / 2
        for index, y in enumerate(strips_y):
            if index % 2 == 0:
                kit.rect(cell, "Metal1", min(spine[0], left), y - 0.08, max(spine[1], right), y + 0.08)
            else:
                kit.rect(cell, "Metal1", bar - 0.145, y - 0.105, bar + 0.145, y + 0.105)
                via(cell, "Via1", bar, y)
        kit.rect(cell, "Metal2", bar - 0.1, strips_y[1] - 0.145, bar + 0.1, joint + 0.15)

    # ONB k: joint over both drains, riser down to its bus line
    riser = RISER_X + bit * TRACK_PITCH
    p_bar = p_left + p_finger / 2
    kit.rect(cell, "Metal2", n_right - n_finger / 2 - 0.1, joint - 0.15, max(riser, p_bar) + 0.15, joint + 0.15)
    via(cell, "Via2", riser, joint)
    kit.rect(cell, "Metal3", riser - 0.1, onb_bus[bit] - 0.045, riser + 0.1, joint + 0.145)
    via(cell, "Via3", riser, onb_bus[bit] + TRACK_WIDTH / 2)
    return ("Metal2", PIN_X, gate_y - 0.15, stub, gate_y + 0.15), top


def drivers(layout, cell, bank_bus, onb_bus):
    """The six inverters, their supply spines and ties; returns the BANK pin stubs."""
    pins = {}
    bottoms = driver_bottoms()
    for bit in range(BITS):
        stub, top = driver(layout, cell, bit, bottoms[bit], bank_bus, onb_bus)
        pins[f"BANK{bit}"] = [tuple(round(v, 3) if isinstance(v, float) else v for v in stub)]

    # supply spines with their ties in the gaps between drivers
    first = bottoms[0] - 1.4
    last = top + 1.5
    kit.rect(cell, "Metal1", VSS_SPINE[0], 0.25, VSS_SPINE[1], last)
    kit.rect(cell, "Metal1", VDD_SPINE[0], VDD_RAIL[0] + 0.25, VDD_SPINE[1], last)
    kit.stack(cell, "Metal1", "Metal2", VSS_SPINE[0], 0.25, VSS_SPINE[1], 0.75)
    kit.stack(cell, "Metal1", "Metal2", VDD_SPINE[0], VDD_RAIL[0] + 0.25, VDD_SPINE[1], VDD_RAIL[1] - 0.25)
    kit.rect(cell, "NWell", SPINE_X + 0.31, first - 0.6, VDD_SPINE[1] + 0.45, last + 0.2)
    gaps = [first] + [bottom - 0.95 for bottom in bottoms[1:]] + [last - 0.5]
    for y in gaps:
        x = sum(VSS_SPINE) / 2
        kit.rect(cell, "Activ", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
        kit.rect(cell, "pSD", x - 0.28, y - 0.28, x + 0.28, y + 0.28)
        kit.rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        x = sum(VDD_SPINE) / 2
        kit.rect(cell, "Activ", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
        kit.rect(cell, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    return pins


def draw(layout):
    """The bank and its pins.

    There are no dummy capacitors: the screens and tank lines give the edge units
    the same Metal5 surroundings as the others, and the drivers and buses leave no
    room for a ring.
    """
    check_plan()
    cell = layout.create_cell("vco_bank")
    site = unit(layout)
    for r, c, bit in sites():
        if bit is None:
            continue
        if turned(c):
            put(cell, site, boundary(c) + PITCH_X, row(r) + 2 * MIDDLE, rotation=2)
        else:
            put(cell, site, boundary(c), row(r))
        taps(cell, c, r, bit)

    pins = tank(cell)
    screens(cell)
    bank_bus, onb_bus = lines(cell)
    pins.update(drivers(layout, cell, bank_bus, onb_bus))
    pins["VSS"] = [("Metal2", -VSS_REACH, 0, VSS_REACH, RAIL)]
    pins["VDD"] = [("Metal2", -VDD_REACH, VDD_RAIL[0], VDD_REACH, VDD_RAIL[1])]
    return cell, pins


def main():
    kit.standalone("bank", draw)


if __name__ == "__main__":
    main()
