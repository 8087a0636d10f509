"""The kit's PCells and layers for the core's layout scripts, in um."""

import math
import os
import shutil
import sys
import tempfile

import klayout.db as db

_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")

# GDS layer, datatype
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
        "Metal5": (67, 25), "TopMetal1": (126, 25), "TopMetal2": (134, 25)}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# cut between a metal and the one above: layer, size, space, enclosure below, enclosure above
# Via1 to Via4 keep 0.29 um, the space that arrays of more than 3 x 3 need (V1.b1).
CUTS = {
    "Metal1": ("Via1", 0.19, 0.29, 0.05, 0.05),
    "Metal2": ("Via2", 0.19, 0.29, 0.05, 0.05),
    "Metal3": ("Via3", 0.19, 0.29, 0.05, 0.05),
    "Metal4": ("Via4", 0.19, 0.29, 0.05, 0.05),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.10, 0.42),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50, 0.50),
}


def load():
    """A new layout for sg13g2 with the kit's SG13_dev PCells registered."""
    if "sg13g2_pycell_lib" not in sys.modules:
        sys.path.insert(0, _PYTHON)
        sys.path.insert(0, os.path.join(_PYTHON, "pycell4klayout-api", "source", "python"))
        # The PCells import pya; the standalone module serves in its place.
        sys.modules.setdefault("pya", db)
        # The library writes preprocessed modules into the temporary folder and
        # deletes them after import, so two scripts starting together can lose
        # each other's files. Each load gets a folder of its own.
        shared = tempfile.tempdir
        tempfile.tempdir = tempfile.mkdtemp(prefix="kultank_pcells_")
        try:
            import sg13g2_pycell_lib  # noqa: F401
        finally:
            shutil.rmtree(tempfile.tempdir, ignore_errors=True)
            tempfile.tempdir = shared
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def um(value):
    """um to database units, on the 5 nm manufacturing grid."""
    return int(round(value * 200)) * 5


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def device(layout, name, **params):
    """One of the kit's PCells; sizes as strings (w='2u'), counts such as Nx as integers."""
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev")
    return cell


def place(parent, child, x=0.0, y=0.0, mirror=False):
    """Instance of child with its origin at (x, y); mirror flips it about the y axis."""
    # Trans(2, True, ...) mirrors about x and turns 180 degrees, a flip about y
    trans = db.Trans(2, True, um(x), um(y)) if mirror else db.Trans(0, False, um(x), um(y))
    return parent.insert(db.CellInstArray(child.cell_index(), trans))


def rect(cell, name, x1, y1, x2, y2):
    """Rectangle on a drawing layer, corners in any order."""
    box = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    cell.shapes(layer(cell.layout(), name)).insert(box)
    return box


def label(cell, name, text, x, y):
    """Port label on a metal's text layer, over a drawn shape of that metal."""
    index = cell.layout().layer(*TEXT[name])
    cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))


def cuts(cell, lower, x1, y1, x2, y2):
    """Array of cuts from lower metal to the one above, centred in the overlap, with both metals drawn."""
    cut, size, space, below, above = CUTS[lower]
    upper = METALS[METALS.index(lower) + 1]
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    margin = max(below, above)
    columns = math.floor((x2 - x1 - 2 * margin + space) / (size + space) + 1e-9)
    rows = math.floor((y2 - y1 - 2 * margin + space) / (size + space) + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"{lower} to {upper}: {x2 - x1:.3f} x {y2 - y1:.3f} um holds no {cut}")
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = x1 + 0.5 * (x2 - x1 - width)
    bottom = y1 + 0.5 * (y2 - y1 - height)
    for column in range(columns):
        for row in range(rows):
            x = left + column * (size + space)
            y = bottom + row * (size + space)
            rect(cell, cut, x, y, x + size, y + size)
    rect(cell, lower, x1, y1, x2, y2)
    rect(cell, upper, x1, y1, x2, y2)


def stack(cell, bottom, top, x1, y1, x2, y2):
    """Vias from metal bottom up to metal top over one rectangle."""
    for index in range(METALS.index(bottom), METALS.index(top)):
        cuts(cell, METALS[index], x1, y1, x2, y2)


def shapes(cell, name):
    """Every shape of a layer in a cell and below, merged, as a region."""
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def standalone(name, draw):
    """Draw one block alone, label every pin box, and write build/layout/NAME.gds."""
    layout = load()
    cell, pins = draw(layout)
    for pin, boxes in pins.items():
        for layer_name, x1, y1, x2, y2 in boxes:
            label(cell, layer_name, pin, 0.5 * (x1 + x2), 0.5 * (y1 + y2))
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", f"{name}.gds")
    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)
    print(f"{name}: {cell.dbbox()}, written to {os.path.normpath(path)}")
