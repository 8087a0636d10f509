"""Known-answer tests of the measure package."""

import numpy as np
import pytest

from measure import MeasureError
from measure.coverage import fill_codes, gap, gap_overlap, overlaps
from measure.envelope import envelope, growth, t90
from measure.freq import crossings, drift, frequency
from measure.spur import spur_dbc
from measure.wave import column, read_wrdata, strictly_increasing


def uneven_time(stop, step, seed=3):
    rng = np.random.default_rng(seed)
    t = np.cumsum(step * rng.uniform(0.5, 1.5, int(stop / step)))
    return t[t < stop]


# frequency

def test_frequency_of_sine():
    t = uneven_time(20e-9, 10e-12)
    v = 0.5 * np.sin(2 * np.pi * 5.25e9 * t + 0.3)
    assert frequency(t, v, 2e-9, 19e-9) == pytest.approx(5.25e9, rel=1e-4)


def test_frequency_ignores_level_offset_only_when_asked():
    t = uneven_time(10e-9, 5e-12)
    v = 0.6 + 0.4 * np.sin(2 * np.pi * 2e9 * t)
    with pytest.raises(MeasureError):
        frequency(t, v, 0, 10e-9)
    assert frequency(t, v, 0, 10e-9, level=0.6) == pytest.approx(2e9, rel=1e-4)


def test_rise_and_fall_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v = np.array([-1.0, 1.0, 1.0, -3.0, -1.0, 3.0, 3.0])
    assert crossings(t, v, edge="rise") == pytest.approx([0.5, 4.25])
    assert crossings(t, v, edge="fall") == pytest.approx([2.25])


def test_crossing_is_interpolated():
    t = np.array([0.0, 1.0])
    v = np.array([-1.0, 3.0])
    assert crossings(t, v) == pytest.approx([0.25])


def test_no_oscillation_fails():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError, match="no oscillation"):
        frequency(t, np.zeros_like(t), 0, 1e-9)


def test_bad_time_fails():
    with pytest.raises(MeasureError, match="increasing"):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, -1.0])
    with pytest.raises(MeasureError, match="equal length"):
        crossings([0.0, 1.0], [0.0])


def test_drift_of_a_chirp_and_its_sign():
    t = uneven_time(4e-9, 2e-12)
    rate = 10e6 / 1e-9
    up = np.sin(2 * np.pi * (5e9 * t + 0.5 * rate * t ** 2))
    down = np.sin(2 * np.pi * (5e9 * t - 0.5 * rate * t ** 2))
    assert drift(t, up, 0.5e-9, 3.5e-9) == pytest.approx(15e6, abs=0.5e6)
    assert drift(t, down, 0.5e-9, 3.5e-9) == pytest.approx(-15e6, abs=0.5e6)
    steady = np.sin(2 * np.pi * 5e9 * t)
    assert abs(drift(t, steady, 0.5e-9, 3.5e-9)) < 0.2e6


# envelope

def test_envelope_of_steady_sine():
    t = uneven_time(5e-9, 2e-12)
    v = 0.35 * np.sin(2 * np.pi * 5e9 * t)
    _, swings = envelope(t, v)
    assert np.median(swings) == pytest.approx(0.7, rel=5e-3)


def test_growth_of_a_ramped_envelope_and_its_sign():
    t = uneven_time(4e-9, 2e-12)
    rising = (0.4 + 0.1 * t / 4e-9) * np.sin(2 * np.pi * 5e9 * t)
    falling = (0.5 - 0.1 * t / 4e-9) * np.sin(2 * np.pi * 5e9 * t)
    assert growth(t, rising, 1e-9, 3e-9) == pytest.approx(0.05 / 0.45, rel=0.05)
    assert growth(t, falling, 1e-9, 3e-9) == pytest.approx(-0.05 / 0.45, rel=0.05)
    steady = 0.4 * np.sin(2 * np.pi * 5e9 * t)
    assert abs(growth(t, steady, 1e-9, 3e-9)) < 0.002
    with pytest.raises(MeasureError, match="no envelope trend"):
        growth(t, steady, 1e-9, 1.5e-9)


def test_t90_of_exponential_growth():
    tau, t_ref, start, final = 3e-9, 2e-9, 1e-3, 0.5
    t = uneven_time(60e-9, 2e-12)
    grow = np.where(t > t_ref, 1 - np.exp(-(t - t_ref) / tau), 0.0)
    v = (start + (final - start) * grow) * np.sin(2 * np.pi * 5e9 * t)
    share = (0.9 * final - start) / (final - start)
    exact = -tau * np.log(1 - share)
    assert t90(t, v, t_ref, 60e-9) == pytest.approx(exact, abs=0.25e-9)


def test_t90_counts_a_later_dip():
    t = uneven_time(40e-9, 2e-12)
    amplitude = np.where((t > 20e-9) & (t < 25e-9), 0.2, 0.5)
    v = amplitude * np.sin(2 * np.pi * 5e9 * t)
    assert t90(t, v, 0.0, 40e-9) == pytest.approx(25e-9, abs=0.3e-9)


def test_t90_without_final_value_fails():
    t = uneven_time(10e-9, 2e-12)
    v = np.where(t < 9.5e-9, 0.5, 0.2) * np.sin(2 * np.pi * 5e9 * t)
    with pytest.raises(MeasureError, match="end of the window"):
        t90(t, v, 0.0, 10e-9, final_span=3e-9)
    with pytest.raises(MeasureError, match="final span"):
        t90(t, v, 0.0, 10e-9, final_span=0.3e-9)


# spur

def tone_pair(upper_dbc, lower_dbc):
    t = uneven_time(300e-9, 2e-12)
    fc, offset = 5.2e9, 20e6
    v = np.sin(2 * np.pi * fc * t)
    v += 10 ** (upper_dbc / 20) * np.sin(2 * np.pi * (fc + offset) * t + 1.0)
    v += 10 ** (lower_dbc / 20) * np.sin(2 * np.pi * (fc - offset) * t + 2.0)
    return t, v, fc + offset


def test_spur_level_and_sign():
    t, v, tone = tone_pair(-30.0, -80.0)
    assert spur_dbc(t, v, tone) == pytest.approx(-30.0, abs=0.5)


def test_spur_picks_worst_sideband_in_both_orders():
    t, v, tone = tone_pair(-30.0, -45.0)
    assert spur_dbc(t, v, tone) == pytest.approx(-30.0, abs=0.5)
    t, v, tone = tone_pair(-45.0, -30.0)
    assert spur_dbc(t, v, tone) == pytest.approx(-30.0, abs=0.5)


def test_spur_on_carrier_fails():
    t, v, _ = tone_pair(-30.0, -30.0)
    with pytest.raises(MeasureError, match="carrier"):
        spur_dbc(t, v, 5.2e9)


# coverage

RANGES = {
    0: (5.50e9, 5.40e9),
    1: (5.45e9, 5.33e9),
    2: (5.36e9, 5.26e9),
    3: (5.20e9, 5.10e9),
    4: (5.15e9, 5.05e9),
}


def test_gap_known():
    assert gap(RANGES, 5.10e9, 5.40e9) == pytest.approx(0.06e9)


def test_gap_at_band_edges():
    assert gap({0: (5.2e9, 5.3e9)}, 5.1e9, 5.4e9) == pytest.approx(0.1e9)
    assert gap({0: (5.0e9, 5.5e9)}, 5.1e9, 5.4e9) == 0.0


def test_overlap_known():
    pairs = overlaps(RANGES)
    assert pairs[(0, 1)] == pytest.approx(100 * 0.05 / 0.12)
    assert pairs[(1, 2)] == pytest.approx(100 * 0.03 / 0.12)
    assert pairs[(2, 3)] == pytest.approx(100 * -0.06 / 0.10)


def test_worst_pair_in_both_orders():
    first = {0: (1.0, 2.0), 1: (1.9, 2.9), 2: (2.5, 3.5)}
    _, least, pair = gap_overlap(first, 1.0, 3.5)
    assert (least, pair) == (pytest.approx(10.0), (0, 1))
    second = {0: (1.0, 2.0), 1: (1.5, 2.5), 2: (2.4, 3.4)}
    _, least, pair = gap_overlap(second, 1.0, 3.4)
    assert (least, pair) == (pytest.approx(10.0), (1, 2))


def test_coverage_bad_input_fails():
    with pytest.raises(MeasureError, match="no code ranges"):
        gap({}, 1.0, 2.0)
    with pytest.raises(MeasureError, match="two frequencies"):
        gap({0: (1.0,)}, 1.0, 2.0)
    with pytest.raises(MeasureError, match="bad frequencies"):
        gap({0: (float("nan"), 2.0)}, 1.0, 2.0)
    with pytest.raises(MeasureError, match="no neighbouring"):
        overlaps({0: (1.0, 2.0), 5: (2.0, 3.0)})


# wave files

def test_read_wrdata(tmp_path):
    path = tmp_path / "w.data"
    path.write_text(" time v(tankp) v(tankn)\n 0 1 2\n 1e-12 3 4\n")
    columns = read_wrdata(str(path))
    assert list(column(columns, "V(TANKP)")) == [1.0, 3.0]
    with pytest.raises(MeasureError, match="not written"):
        column(columns, "v(lo_p)")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" 0 1\n 1 2\n", "no column names"),
    (" time v(a)\n 0 1\n 1 x\n", "not a number"),
    (" time v(a)\n 0 1 2\n", "fields"),
    (" time v(a)\n 0 1\n", "fewer than two"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = tmp_path / "w.data"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(str(path))


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such"):
        read_wrdata(str(tmp_path / "none.data"))


def test_repeated_time_points_dropped():
    columns = {"time": np.array([0.0, 1.0, 1.0, 2.0]), "v": np.array([5.0, 6.0, 7.0, 8.0])}
    kept = strictly_increasing(columns)
    assert list(kept["time"]) == [0.0, 1.0, 2.0]
    assert list(kept["v"]) == [5.0, 6.0, 8.0]


# filling the unmeasured codes of the bank

MEASURED = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 47, 48, 55, 56, 59, 60, 61, 62, 63]
WEIGHTS = [1.80e-15, 3.55e-15, 7.1e-15, 14.3e-15, 28.0e-15, 57.0e-15]


def bank_frequency(code, fixed, bend=0.0):
    capacitance = fixed + sum(w for k, w in enumerate(WEIGHTS) if code >> k & 1)
    return 1 / (2 * np.pi * np.sqrt(3e-9 * capacitance)) + bend * code * (63 - code)


def test_fill_recovers_unmeasured_codes():
    measured = {c: (bank_frequency(c, 300e-15), bank_frequency(c, 295e-15)) for c in MEASURED}
    filled, miss = fill_codes(measured)
    assert miss < 1e3
    for code in (5, 20, 40, 50):
        assert filled[code][0] == pytest.approx(bank_frequency(code, 300e-15), rel=1e-6)
        assert filled[code][1] == pytest.approx(bank_frequency(code, 295e-15), rel=1e-6)


def test_fill_keeps_measured_codes_under_a_bend():
    measured = {c: (bank_frequency(c, 300e-15, 5e3), bank_frequency(c, 295e-15, 5e3)) for c in MEASURED}
    filled, miss = fill_codes(measured)
    assert miss > 1e5
    for code in MEASURED:
        assert filled[code][0] == pytest.approx(measured[code][0], rel=1e-9)


def test_fill_needs_enough_codes():
    with pytest.raises(MeasureError, match="needs 7"):
        fill_codes({0: (5e9, 5.1e9), 63: (4.8e9, 4.9e9)})
    with pytest.raises(MeasureError, match="must be measured"):
        fill_codes({c: (5e9 - c * 1e6, 5.1e9 - c * 1e6) for c in range(1, 9)})
