"""The tankcap bench's figures from a synthetic run.log."""

import importlib.util
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("tankcap_post", os.path.join(ROOT, "benches", "tankcap_post.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def log(band2=200.0, band1=228.0, carry=0.0, drop=None):
    """1.5 fF a code from 180 fF, the 7 to 8 carry moved by carry fF, and the two band tops."""
    lines = []
    for code in post.CODES:
        femto = 180.0 + 1.5 * code + (carry if code >= 8 else 0.0)
        lines.append(f"c_code_{code} = {femto}")
    lines += [f"c_top_band_1 = {band2}", f"c_top_band_0 = {band1}"]
    return "\n".join(line for line in lines if not drop or not line.startswith(drop)) + "\n"


def test_known_steps_and_band_step():
    printed = dict(post.figures(log(carry=0.15)))
    unit = (1.5 * 63 + 0.15) / 63
    assert float(printed["carry_7_8_ff"]) == pytest.approx(1.65, abs=1e-4)
    assert float(printed["carry_7_8_units"]) == pytest.approx(1.65 / unit, abs=1e-4)
    assert float(printed["carry_0_1_units"]) == pytest.approx(1.5 / unit, abs=1e-4)
    assert float(printed["band2_top_ff"]) == pytest.approx(200.0)
    assert float(printed["band1_top_ff"]) == pytest.approx(228.0)
    assert float(printed["band_step_ff"]) == pytest.approx(28.0)


def test_band_tops_swapped_are_refused():
    with pytest.raises(post.TankcapError, match="band 2"):
        post.figures(log(band2=228.0, band1=200.0))


def test_missing_or_garbled_lines_fail():
    with pytest.raises(post.TankcapError, match="c_top_band_0"):
        post.figures(log(drop="c_top_band_0"))
    with pytest.raises(post.TankcapError, match="c_code_16"):
        post.figures(log(drop="c_code_16"))
    with pytest.raises(post.TankcapError, match="not a number"):
        post.figures(log().replace("c_top_band_1 = 200.0", "c_top_band_1 = nan?"))
    with pytest.raises(post.TankcapError, match="not a number"):
        post.figures(log().replace("c_code_63 = 274.5", "c_code_63 = nan"))
    with pytest.raises(post.TankcapError, match="2 lines"):
        post.figures(log() + "c_code_0 = 180.0\n")
