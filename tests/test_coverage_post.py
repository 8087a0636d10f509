"""The coverage bench's post-processing on synthetic transients."""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("coverage_post", os.path.join(ROOT, "benches", "coverage_post.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

VDD = 1.2
STEP = 5e-12


def carrier(code, control):
    """A bank of 63 steps of 1.8 fF on 250 fF and a varactor of 4 fF, on 3 nH."""
    capacitance = 250e-15 + 1.8e-15 * code + 4e-15 * (1.0 - control) / 0.8
    return 1 / (2 * np.pi * np.sqrt(3e-9 * capacitance))


def transient(path, grow=None, chirp=None):
    """Write coverage.data as the deck would, with an optional fault in one read.

    grow and chirp name a read by its index; that read's envelope then grows
    by 20% across it, or its carrier rises by 10 MHz a nanosecond.
    """
    reads = post.windows()
    stop = reads[-1][1] + 0.2e-9
    t = np.arange(0.0, stop, STEP)
    code = np.zeros_like(t, dtype=int)
    control = np.full_like(t, 0.2)
    for index, value in enumerate(post.CODES):
        start = post.LEAD + index * post.PERIOD
        code[t >= start] = value
        control[t >= start] = 0.2
        control[t >= start + post.LOW_HALF] = 1.0
    frequency = np.array([carrier(c, v) for c, v in zip(code, control)])
    amplitude = np.full_like(t, 0.8)
    if chirp is not None:
        start, stop_read = reads[chirp]
        inside = (t >= start) & (t <= stop_read)
        frequency[inside] += 10e6 / 1e-9 * (t[inside] - start)
    if grow is not None:
        start, stop_read = reads[grow]
        inside = (t >= start) & (t <= stop_read)
        amplitude[inside] *= 1 + 0.2 * (t[inside] - start) / (stop_read - start)
    phase = 2 * np.pi * np.cumsum(frequency) * STEP
    columns = {"time": t, "tank": amplitude * np.sin(phase), "tune": control}
    for k in range(6):
        columns[f"bit{k}"] = VDD * (code >> k & 1)
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments=" ")


def run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = post.main()
    return status, capsys.readouterr().out


def test_settled_run_passes(tmp_path, monkeypatch, capsys):
    transient(tmp_path / "coverage.data")
    status, out = run(tmp_path, monkeypatch, capsys)
    assert status == 0, out
    assert "gap_mhz = 0.000" in out
    low, high = carrier(1, 0.2), carrier(1, 1.0)
    next_low, next_high = carrier(2, 0.2), carrier(2, 1.0)
    expected = 100 * (min(high, next_high) - max(low, next_low)) / max(high - low, next_high - next_low)
    least = float(out.split("overlap_min_pct = ")[1].split()[0])
    assert least == pytest.approx(expected, abs=0.5)


def test_growing_envelope_is_refused(tmp_path, monkeypatch, capsys):
    transient(tmp_path / "coverage.data", grow=0)
    status, out = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "unsettled reads" in out and "code 0 at 0.2 V" in out
    assert "overlap_min_pct" not in out


def test_drifting_carrier_is_refused(tmp_path, monkeypatch, capsys):
    transient(tmp_path / "coverage.data", chirp=21)
    status, out = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "unsettled reads" in out and "code 32 at 1.0 V" in out


def test_missing_transient_fails(tmp_path, monkeypatch, capsys):
    status, out = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "no such waveform file" in out
