"""The detector bench's classification of clk_div, on synthetic waveforms."""

import importlib.util
import os

import numpy as np
import pytest

from measure import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("detector_post", os.path.join(ROOT, "benches", "detector_post.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDDD = 1.2
F_LO = 5.2e9


def window(f_clock, clock_low=0.0, clock_high=VDDD, lo_swing=0.4):
    t = np.arange(0.0, 8e-9, 2e-12)
    lo = 0.5 * lo_swing * np.sin(2 * np.pi * F_LO * t)
    if f_clock:
        square = np.sin(2 * np.pi * f_clock * t + 0.3) > 0
        clock = np.where(square, clock_high, clock_low)
    else:
        clock = np.full_like(t, 0.01)
    offset = np.zeros_like(t)
    return t, lo, clock, offset


def classify(*args, **kwargs):
    t, lo, clock, offset = window(*args, **kwargs)
    return post.state(t, lo, clock, offset, t[0], t[-1], VDDD)


def test_divides_by_eight():
    swing, _, kind, f_clock = classify(F_LO / 8)
    assert kind == post.DIVIDES
    assert f_clock == pytest.approx(F_LO / 8, rel=2e-3)
    assert swing == pytest.approx(0.4, rel=0.02)


def test_static_clock():
    assert classify(0.0)[2] == post.STATIC


@pytest.mark.parametrize("f_clock", [F_LO / 7.8, F_LO / 6.3])
def test_free_running_clock_is_neither(f_clock):
    assert classify(f_clock)[2] == post.NEITHER


def test_half_swing_clock_is_neither():
    assert classify(F_LO / 8, clock_low=0.4, clock_high=0.9)[2] == post.NEITHER


def test_plateaus_of_a_stepped_drive():
    t = np.arange(0.0, 40e-9, 10e-12)
    amp = np.where(t < 12e-9, 0.0, np.where(t < 25e-9, 0.2, 0.3))
    steps = post.plateaus(t, amp)
    assert [round(level, 3) for _, _, level in steps] == [0.0, 0.2, 0.3]


def test_missing_sweep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", str(VDDD))
    with pytest.raises(MeasureError, match="no such waveform file"):
        post.main(str(tmp_path))
