"""The pulling bench's reads on synthetic LO waveforms."""

import importlib.util
import math
import os

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("pulling", os.path.join(ROOT, "benches", "pulling.py"))
pulling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pulling)

from measure import MeasureError  # noqa: E402

STEP = 10e-12


def write(path, stop, waves):
    t = np.arange(0.0, stop + STEP / 2, STEP)
    names = ["time"] + list(waves)
    data = np.column_stack([t] + [wave(t) for wave in waves.values()])
    np.savetxt(path, data, header=" ".join(names), comments=" ")


def tone(carrier, line=None, level_dbc=None):
    """A carrier of 1 V with an optional sideband at `line`, `level_dbc` below it."""
    def wave(t):
        v = np.sin(2 * np.pi * carrier * t)
        if line is not None:
            v = v + 10 ** (level_dbc / 20) * np.sin(2 * np.pi * line * t + 0.3)
        return v
    return wave


def test_free_carriers(tmp_path):
    path = tmp_path / "free.data"
    write(path, pulling.FREE_STOP, {"lo_clover": tone(5.5e9), "lo_loop": tone(5.53e9)})
    free = pulling.carriers(str(path))
    assert free["clover"] == pytest.approx(5.5e9, abs=1e4)
    assert free["loop"] == pytest.approx(5.53e9, abs=1e4)


# Clover: carrier 20 MHz below its tone, spur -60 dBc. Loop: pulled to 15 MHz
# below its tone, spur -30 dBc. Rejection 30 dB, lock range sqrt(20^2 - 15^2).
TONES = {"clover": 5.52e9, "loop": 5.55e9}


def pulled_file(path, clover_dbc=-60.0, loop_dbc=-30.0):
    write(path, pulling.TONE_STOP, {
        "lo_clover": tone(TONES["clover"] - 20e6, TONES["clover"], clover_dbc),
        "lo_loop": tone(TONES["loop"] - 15e6, TONES["loop"], loop_dbc)})


def test_pulled_figures(tmp_path):
    path = tmp_path / "pulled.data"
    pulled_file(path)
    lines = pulling.pulled(str(path), TONES)
    assert lines["clover"]["beat"] == pytest.approx(20e6, abs=5e4)
    assert lines["loop"]["beat"] == pytest.approx(15e6, abs=5e4)
    assert lines["clover"]["spur"] == pytest.approx(-60, abs=0.3)
    assert lines["loop"]["spur"] == pytest.approx(-30, abs=0.3)

    free = {coil: value - pulling.OFFSET for coil, value in TONES.items()}
    figures = pulling.figures(free, TONES, lines)
    assert float(figures["spur_rejection_db"]) == pytest.approx(30, abs=0.5)
    assert float(figures["single_beat_mhz"]) == pytest.approx(15, abs=0.05)
    assert float(figures["single_lock_range_mhz"]) == pytest.approx(math.sqrt(20 ** 2 - 15 ** 2), abs=0.1)
    assert float(figures["free_loop_ghz"]) == pytest.approx(5.53, abs=1e-6)


def test_rejection_sign_follows_the_coils(tmp_path):
    path = tmp_path / "pulled.data"
    pulled_file(path, clover_dbc=-30.0, loop_dbc=-60.0)
    lines = pulling.pulled(str(path), TONES)
    figures = pulling.figures(TONES, TONES, lines)
    assert float(figures["spur_rejection_db"]) == pytest.approx(-30, abs=0.5)


def test_band2_figures_carry_their_suffix(tmp_path):
    path = tmp_path / "pulled.data"
    pulled_file(path)
    lines = pulling.pulled(str(path), TONES)
    first = pulling.figures(TONES, TONES, lines, pulling.suffix(1))
    second = pulling.figures(TONES, TONES, lines, pulling.suffix(2))
    assert "spur_rejection_db" in first and "single_beat_mhz" in first
    assert set(second) == {f"{name}_band2" for name in first}


def test_locked_loop_fails(tmp_path):
    path = tmp_path / "pulled.data"
    write(path, pulling.TONE_STOP, {"lo_clover": tone(TONES["clover"] - 20e6, TONES["clover"], -60.0),
                                    "lo_loop": tone(TONES["loop"])})
    with pytest.raises(MeasureError, match="within"):
        pulling.pulled(str(path), TONES)


def test_short_or_missing_runs_fail(tmp_path):
    short = tmp_path / "short.data"
    write(short, 30e-9, {"lo_clover": tone(5.5e9), "lo_loop": tone(5.53e9)})
    with pytest.raises(MeasureError, match="before 40 ns"):
        pulling.carriers(str(short))
    one = tmp_path / "one.data"
    write(one, pulling.FREE_STOP, {"lo_clover": tone(5.5e9)})
    with pytest.raises(MeasureError, match="lo_loop"):
        pulling.carriers(str(one))
    with pytest.raises(MeasureError, match="no such waveform file"):
        pulling.pulled(str(tmp_path / "absent.data"), TONES)


def test_dead_core_fails(tmp_path):
    path = tmp_path / "free.data"
    write(path, pulling.FREE_STOP, {"lo_clover": lambda t: np.zeros_like(t), "lo_loop": tone(5.53e9)})
    with pytest.raises(MeasureError, match="no oscillation"):
        pulling.carriers(str(path))


def test_band_parameter_is_refused(monkeypatch):
    monkeypatch.setenv("SIGNOFF_BAND", "1")
    with pytest.raises(pulling.SimulationError, match="both bands"):
        pulling.main()


def test_decks_tie_band(tmp_path):
    first = pulling.deck("h", "n", "/r", 1, None, pulling.FREE_STOP, "free_band1.data")
    second = pulling.deck("h", "n", "/r", 2, TONES, pulling.TONE_STOP, "pulled_band2.data")
    assert " hic loc loc loc loc hic ibc " in first and " hil lol lol lol lol hil ibl " in first
    assert " hic hic loc loc loc hic ibc " in second and " hil hil lol lol lol hil ibl " in second
    assert "vac ac0 0 0\n" in first
    assert f"sin(0 {pulling.AGG_AMP:g} {TONES['clover']:.1f})" in second
    assert "tran 10p 4.4e-07 0 10p" in second
