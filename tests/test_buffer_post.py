"""The buffer bench's post-processing in both bands, on synthetic LO waveforms."""

import importlib.util
import os

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("buffer_post", os.path.join(ROOT, "benches", "buffer_post.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

from measure import MeasureError  # noqa: E402

STEP = 2e-12
STOP = 38e-9


def write(folder, run, carrier=5.9e9, swing=0.6):
    """buffer_RUN.data as the deck writes it: LO of `swing` Vpp at `carrier`."""
    t = np.arange(0.0, STOP + STEP / 2, STEP)
    lo = 0.5 * swing * np.sin(2 * np.pi * carrier * t)
    np.savetxt(os.path.join(folder, f"buffer_{run}.data"), np.column_stack([t, lo]), header="time lo", comments=" ")


def run(folder, monkeypatch, capsys, band=None):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    if band is None:
        monkeypatch.delenv("SIGNOFF_BAND", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_BAND", band)
    try:
        status = post.main()
    except MeasureError as error:
        return 1, str(error)
    return status, capsys.readouterr().out


def figure(out, name):
    return float(out.split(f"{name} = ")[1].split()[0])


def test_band2_reads_its_top(tmp_path, monkeypatch, capsys):
    write(tmp_path, "top_on", 5.95e9, 0.45)
    status, out = run(tmp_path, monkeypatch, capsys, band="1.0")
    assert status == 0, out
    assert figure(out, "swing_mvpp") == pytest.approx(450, abs=2)
    assert figure(out, "swing_test_on_mvpp") == pytest.approx(450, abs=2)
    assert "5.9500 GHz" in out
    assert "test_shift_mhz" not in out


@pytest.mark.parametrize("low", ["top_on", "top_off", "bottom_off", "bottom_on"])
def test_band1_picks_the_least_swing(tmp_path, monkeypatch, capsys, low):
    for name, carrier in (("top_on", 5.651e9), ("top_off", 5.650e9), ("bottom_off", 4.86e9), ("bottom_on", 4.858e9)):
        write(tmp_path, name, carrier, 0.52 if name == low else 0.66)
    status, out = run(tmp_path, monkeypatch, capsys)
    assert status == 0, out
    assert figure(out, "swing_mvpp") == pytest.approx(520, abs=2)
    mode = low.split("_")[1]
    other = "off" if mode == "on" else "on"
    assert figure(out, f"swing_test_{mode}_mvpp") == pytest.approx(520, abs=2)
    assert figure(out, f"swing_test_{other}_mvpp") == pytest.approx(660, abs=2)
    assert figure(out, "test_shift_mhz") == pytest.approx(-2.0, abs=0.01)


def test_band2_without_its_run_fails(tmp_path, monkeypatch, capsys):
    status, out = run(tmp_path, monkeypatch, capsys, band="1")
    assert status == 1
    assert "needs runs top_on" in out and "wrote none" in out


def test_band2_with_band1_runs_fails(tmp_path, monkeypatch, capsys):
    for name in post.RUNS[0]:
        write(tmp_path, name)
    status, out = run(tmp_path, monkeypatch, capsys, band="1")
    assert status == 1
    assert "band 2 needs runs top_on" in out


def test_band1_missing_a_run_fails(tmp_path, monkeypatch, capsys):
    for name in ("top_on", "top_off", "bottom_off"):
        write(tmp_path, name)
    status, out = run(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "band 1 needs runs" in out


@pytest.mark.parametrize("band", ["2", "on", ""])
def test_garbled_band_fails(tmp_path, monkeypatch, capsys, band):
    write(tmp_path, "top_on")
    status, out = run(tmp_path, monkeypatch, capsys, band=band)
    assert status == 1
    assert "BAND parameter" in out


def test_short_run_fails(tmp_path, monkeypatch, capsys):
    t = np.arange(0.0, 30e-9, STEP)
    np.savetxt(tmp_path / "buffer_top_on.data", np.column_stack([t, np.sin(2 * np.pi * 5.9e9 * t)]),
               header="time lo", comments=" ")
    status, out = run(tmp_path, monkeypatch, capsys, band="1")
    assert status == 1
    assert "before 38.0 ns" in out
