"""The band-change record's post-processing on synthetic transients."""

import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
spec = importlib.util.spec_from_file_location("bandflip_post", os.path.join(ROOT, "benches", "bandflip_post.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

STEP = 2e-12
BAND1 = 5.20e9
BAND2 = 5.50e9


def transient(path, tau=0.3e-9, stop=120e-9, dip=0.6, tail=0.0):
    """Write bandflip.data: the carrier moves to band 2 and back, settling with tau.

    The envelope dips to dip of its level for 2 ns after each change. tail adds
    a slow part to the settling (Hz, time constant 20 ns), which the segment's
    read must see.
    """
    t = np.arange(0.0, stop, STEP)
    frequency = np.full_like(t, BAND1)
    amplitude = np.full_like(t, 0.8)
    for flip, start, end in ((post.LEAD, BAND1, BAND2), (post.LEAD + post.HOLD, BAND2, BAND1)):
        after = t >= flip
        elapsed = t[after] - flip
        frequency[after] = end + (start - end) * np.exp(-elapsed / tau) + tail * np.exp(-elapsed / 20e-9)
        amplitude[(t >= flip) & (t < flip + 2e-9)] = 0.8 * dip
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    data = np.column_stack([t, amplitude * np.sin(phase), np.zeros_like(t)])
    np.savetxt(path, data, header="time tank pin", comments=" ")


def figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = post.main()
    printed = capsys.readouterr().out
    values = {}
    for line in printed.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return status, values, printed


def test_fast_change_settles(tmp_path, monkeypatch, capsys):
    transient(tmp_path / "bandflip.data")
    status, values, _ = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["band_step_mhz"] == pytest.approx(300, abs=0.5)
    assert values["return_shift_mhz"] == pytest.approx(0, abs=0.3)
    assert values["to_band2_least_envelope_pct"] == pytest.approx(60, abs=2)
    assert values["to_band1_least_envelope_pct"] == pytest.approx(60, abs=2)
    assert abs(values["to_band2_segment_shift_mhz"]) < 0.3
    assert values["settled_in_segment"] == 1


def test_slow_tail_is_seen_with_its_sign(tmp_path, monkeypatch, capsys):
    # 20 MHz above the settled carrier with 20 ns to go: about 13 MHz one segment on
    transient(tmp_path / "bandflip.data", tail=20e6)
    status, values, _ = figures(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert values["to_band2_segment_shift_mhz"] > 5
    assert values["to_band1_segment_shift_mhz"] > 5
    assert values["settled_in_segment"] == 0


def test_deeper_dip_reads_lower(tmp_path, monkeypatch, capsys):
    transient(tmp_path / "bandflip.data", dip=0.3)
    _, values, _ = figures(tmp_path, monkeypatch, capsys)
    assert values["to_band2_least_envelope_pct"] == pytest.approx(30, abs=2)


def test_short_transient_fails(tmp_path, monkeypatch, capsys):
    transient(tmp_path / "bandflip.data", stop=100e-9)
    status, values, printed = figures(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "bandflip failed" in printed
    assert not values


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    status, values, printed = figures(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "no such waveform file" in printed
    assert not values
