"""The layout rule measures on small layouts drawn to pass and to miss each rule by 10 nm."""

import os
import sys

import klayout.db as db
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))

import rules  # noqa: E402


def gds(path, shapes):
    """Write boxes, given as (layer name, x1, y1, x2, y2) in um, to a one-cell GDS."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*rules.GDS[name])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return str(path)


def violations(path):
    return rules.check(path)[1]


@pytest.mark.parametrize("tie_at, count", [(20.0, 0), (20.01, 1)])
def test_tie_distance(tmp_path, tie_at, count):
    path = gds(tmp_path / "lu.gds", [
        ("Activ", 0, 0, 1, 1),
        ("Activ", tie_at, 0, tie_at + 1, 1), ("pSD", tie_at - 0.1, -0.1, tie_at + 1.1, 1.1),
    ])
    assert violations(path) == count


def test_active_in_a_well_needs_no_tie(tmp_path):
    path = gds(tmp_path / "well.gds", [
        ("Activ", 0, 0, 1, 1), ("NWell", -0.5, -0.5, 1.5, 1.5),
        ("Activ", 30, 0, 31, 1), ("pSD", 29.9, -0.1, 31.1, 1.1),
    ])
    assert violations(path) == 0


def line_pair(name, wide, narrow, space, run):
    """A wide line and a narrow one beside it, over a parallel run."""
    return [(name, 0, 0, run, wide), (name, 0, wide + space, run, wide + space + narrow)]


@pytest.mark.parametrize("name, wide, narrow, space, run", [
    ("Metal1", 0.31, 0.16, 0.22, 1.2),
    ("Metal2", 0.40, 0.20, 0.24, 1.2),
    ("Metal3", 0.40, 0.20, 0.24, 1.2),
    ("Metal4", 0.40, 0.20, 0.24, 1.2),
    ("Metal5", 0.40, 0.20, 0.24, 1.2),
    ("Metal1", 10.1, 0.16, 0.60, 10.2),
    ("Metal3", 10.1, 0.20, 0.60, 10.2),
    ("TopMetal2", 5.1, 2.0, 5.0, 50.2),
])
def test_space_beside_wide_line(tmp_path, name, wide, narrow, space, run):
    assert violations(gds(tmp_path / "ok.gds", line_pair(name, wide, narrow, space, run))) == 0
    assert violations(gds(tmp_path / "miss.gds", line_pair(name, wide, narrow, space - 0.01, run))) == 1


@pytest.mark.parametrize("name, wide, narrow, space, run", [
    ("Metal1", 0.30, 0.16, 0.21, 1.2),
    ("Metal1", 0.31, 0.16, 0.21, 0.99),
    ("Metal2", 0.39, 0.20, 0.23, 1.2),
    ("TopMetal2", 5.0, 2.0, 4.9, 50.2),
    ("TopMetal2", 5.1, 2.0, 4.9, 49.9),
])
def test_narrow_line_or_short_run_is_not_held(tmp_path, name, wide, narrow, space, run):
    assert violations(gds(tmp_path / "narrow.gds", line_pair(name, wide, narrow, space, run))) == 0


def test_missing_gds_fails(tmp_path):
    with pytest.raises(rules.RuleError, match="no such GDS"):
        rules.check(str(tmp_path / "none.gds"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a stream file at all")
    with pytest.raises(rules.RuleError, match="unreadable"):
        rules.check(str(path))
