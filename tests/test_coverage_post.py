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


def carrier(code, control, fixed=250e-15):
    """A bank of 63 steps of 1.8 fF on a fixed capacitance and a varactor of 4 fF, on 3 nH."""
    capacitance = fixed + 1.8e-15 * code + 4e-15 * (1.0 - control) / 0.8
    return 1 / (2 * np.pi * np.sqrt(3e-9 * capacitance))


def transient(path, grow=None, chirp=None, fixed=250e-15):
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
    frequency = np.array([carrier(c, v, fixed) for c, v in zip(code, control)])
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


def run(tmp_path, monkeypatch, capsys, band=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    if band is None:
        monkeypatch.delenv("SIGNOFF_BAND", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_BAND", band)
    status = post.main()
    return status, capsys.readouterr().out


def figure(out, name):
    return float(out.split(f"{name} = ")[1].split()[0])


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


# Band 2: the same tank judged over 5.42 to 5.90 GHz. Its top, code 0 at
# 1.0 V, reads 5.81 GHz, so band 1 is covered and band 2 misses its top.
@pytest.mark.parametrize("band", ["1", "1.0"])
def test_band2_top_edge(tmp_path, monkeypatch, capsys, band):
    transient(tmp_path / "coverage.data")
    status, out = run(tmp_path, monkeypatch, capsys)
    assert status == 0, out
    assert figure(out, "gap_mhz") == 0
    status, out = run(tmp_path, monkeypatch, capsys, band=band)
    assert status == 0, out
    assert "band 2, 5.42 to 5.90 GHz" in out
    assert figure(out, "gap_mhz") == pytest.approx((5.90e9 - carrier(0, 1.0)) / 1e6, abs=0.5)


# A tank 90 fF lighter puts code 63 at 0.2 V at 5.52 GHz, above band 2's
# bottom and far above band 1.
def test_band2_bottom_edge(tmp_path, monkeypatch, capsys):
    fixed = 160e-15
    transient(tmp_path / "coverage.data", fixed=fixed)
    status, out = run(tmp_path, monkeypatch, capsys, band="1")
    assert status == 0, out
    assert figure(out, "gap_mhz") == pytest.approx((carrier(63, 0.2, fixed) - 5.42e9) / 1e6, abs=0.5)
    status, out = run(tmp_path, monkeypatch, capsys, band="0")
    assert status == 0, out
    assert figure(out, "gap_mhz") == pytest.approx(300, abs=0.01)


@pytest.mark.parametrize("band, message", [("high", "is not a number"), ("", "is not a number"),
                                           ("2", "neither 0 nor 1"), ("0.5", "neither 0 nor 1"),
                                           ("nan", "neither 0 nor 1")])
def test_garbled_band_fails(tmp_path, monkeypatch, capsys, band, message):
    transient(tmp_path / "coverage.data")
    status, out = run(tmp_path, monkeypatch, capsys, band=band)
    assert status == 1
    assert message in out
    assert "gap_mhz" not in out
