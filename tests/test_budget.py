"""The budget print's loop estimate and band step, on small drawn layouts and logs."""

import math
import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

import budget  # noqa: E402


def trunks(tmp_path, left, right, labels=("TANKP", "TANKN")):
    """A top cell with two TopMetal2 trunks 40 um tall and a label on each, written and read back."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    metal = layout.layer(*budget.TRUNK_LAYER)
    text = layout.layer(*budget.TRUNK_TEXT)
    for (x1, x2), name in zip((left, right), labels):
        top.shapes(metal).insert(db.Box(int(x1 * 1000), 0, int(x2 * 1000), 40000))
        if name:
            top.shapes(text).insert(db.Text(name, db.Trans(int((x1 + x2) * 500), 38000)))
    path = str(tmp_path / "core.gds")
    layout.write(path)
    read = db.Layout()
    read.read(path)
    return read, read.top_cells()[0]


def test_loop_of_two_trunks(tmp_path):
    layout, top = trunks(tmp_path, (0.0, 2.0), (10.0, 12.0))
    assert budget.loop_area(layout, top) == pytest.approx(400.0)
    assert budget.lobe_mutual_ph(400.0) == pytest.approx(0.02 * math.sqrt(0.75) * 1e3 * 400 / 1e5)


def test_loop_sign_follows_the_sides(tmp_path):
    layout, top = trunks(tmp_path, (10.0, 12.0), (0.0, 3.0))
    assert budget.loop_area(layout, top) == pytest.approx(-(11.0 - 1.5) * 40.0)


def test_clover_net_coupling():
    net = 2 * 0.02 * (math.sqrt(0.75 * 1.025) - math.sqrt(0.75 * 0.975)) * 1e3
    assert budget.clover_mutual_ph() == pytest.approx(net)
    assert budget.clover_mutual_ph() == pytest.approx(0.866, abs=0.001)


def test_missing_label_fails(tmp_path):
    layout, top = trunks(tmp_path, (0.0, 2.0), (10.0, 12.0), labels=("TANKP", None))
    with pytest.raises(budget.BudgetError, match="TANKN"):
        budget.loop_area(layout, top)


def step_log(folder, text):
    path = folder / "spec" / "tankcap" / "tt"
    path.mkdir(parents=True)
    (path / "post.log").write_text(text)
    return str(folder)


def test_band_step_read_and_refused(tmp_path):
    good = step_log(tmp_path / "good", "band2_top_ff = 200.000\nband_step_ff = 27.655\n")
    assert budget.band_step(good) == pytest.approx(27.655)
    with pytest.raises(budget.BudgetError, match="0 band steps"):
        budget.band_step(step_log(tmp_path / "none", "band2_top_ff = 200.000\n"))
    with pytest.raises(budget.BudgetError, match="0 tankcap post logs"):
        budget.band_step(str(tmp_path / "absent"))
