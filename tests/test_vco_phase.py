"""The compiled phase-domain model against its own equations, in ngspice, and its band step."""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import phase_model as pm  # noqa: E402
from measure import MeasureError  # noqa: E402

MODEL = {"L": 3e-9, "C_fixed": 0.232e-12, "C_band": 28e-15, "V_mid": 0.6, "C_var1": -6e-15, "C_var2": -2e-15,
         "Q": 7.0, "A": 0.9, "L_agg": 1e-9, "M": 70e-12,
         "C_bit0": 1.4e-15, "C_bit1": 2.9e-15, "C_bit2": 5.7e-15, "C_bit3": 11.5e-15, "C_bit4": 23e-15,
         "C_bit5": 45e-15}


def tank(code, control, band=1):
    bank = sum(MODEL[f"C_bit{bit}"] for bit in range(6) if code >> bit & 1)
    offset = control - MODEL["V_mid"]
    band_step = MODEL["C_band"] if band == 1 else 0.0
    return MODEL["C_fixed"] + band_step + bank + MODEL["C_var1"] * offset + MODEL["C_var2"] * offset ** 2


def carrier(code, control, band=1):
    return 1 / (2 * math.pi * math.sqrt(MODEL["L"] * tank(code, control, band)))


@pytest.fixture(scope="module")
def model_env(tmp_path_factory):
    return pm.compile_model(str(tmp_path_factory.mktemp("vco_phase")))


def test_tuning_follows_each_bit_the_varactor_and_the_band(model_env, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    for band in (1, 2):
        carriers = pm.model_tuning(MODEL, model_env, "test", (0.2, 1.0), band)
        for code in (0, 1, 2, 4, 8, 16, 32, 63):
            for index, control in enumerate((0.2, 1.0)):
                assert carriers[code][index] == pytest.approx(carrier(code, control, band), rel=2e-4)


def test_carrier_by_the_model_equation():
    for band in (1, 2):
        for code, control in ((0, 1.0), (32, 0.6), (63, 0.2)):
            assert pm.model_carrier(MODEL, code, control, band) == pytest.approx(carrier(code, control, band),
                                                                                 rel=1e-12)


def test_lock_range_is_adlers(model_env, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    free, tones, beats, f0, lock = pm.model_lock(MODEL, model_env, "test")
    assert free == pytest.approx(carrier(32, 0.6), rel=2e-4)
    assert beats[0] > 0 > beats[1]

    # I_inj / (4 pi C A), with the aggressor's current through 50 ohm and its coil
    omega = 2 * math.pi * free
    current = pm.AGG_AMP / math.hypot(50, omega * MODEL["L_agg"])
    injected = MODEL["M"] / MODEL["L"] * current
    expected = injected / (4 * math.pi * tank(32, 0.6) * MODEL["A"])
    assert lock == pytest.approx(expected, rel=0.02)


# A tank whose coil reads L at 100 MHz and more near its self-resonance at
# 12 GHz, with a pair and varactor that the passive tank lacks

L_COIL = 3e-9
F_SELF = 12e9
C_PAIR = 80e-15
C_UNIT = 1.6e-15
C_PASSIVE = {1: 128e-15, 2: 100e-15}


def coil_inductance(frequency):
    return L_COIL * (1 + (frequency / F_SELF) ** 2)


def passive(band, code, frequency, tanks=C_PASSIVE):
    """Admittance of the passive tank, with a loss that falls with frequency."""
    omega = 2 * math.pi * frequency
    capacitance = tanks[band] + code * C_UNIT
    return 1.5e-3 * 5.25e9 / frequency, omega * capacitance - 1 / (omega * coil_inductance(frequency))


def resonance(band, code, extra):
    """Carrier of the oscillating tank, solved with the coil's own dispersion."""
    capacitance = C_PASSIVE[band] + code * C_UNIT + C_PAIR + extra
    frequency = 5e9
    for _ in range(50):
        frequency = 1 / (2 * math.pi * math.sqrt(coil_inductance(frequency) * capacitance))
    return frequency


def admittance(tanks=C_PASSIVE):
    table = {}
    for band, codes in pm.TANK_CODES.items():
        table[band] = {}
        for code in codes:
            pairs = [passive(band, code, frequency, tanks) for frequency in pm.TANK_FREQUENCIES[band]]
            table[band][code] = (np.array([g for g, _ in pairs]), np.array([b for _, b in pairs]))
    return table


def tune():
    def varactor(control):
        return -8e-15 * (control - 0.6) - 3e-15 * (control - 0.6) ** 2

    return {"frequency": {control: resonance(1, 32, varactor(control)) for control in (0.2, 0.6, 1.0)},
            "amplitude": 0.9, "current": 1.3e-3}


def test_band_step_follows_the_coil_between_the_bands():
    table = admittance()
    band1 = resonance(1, 32, 0.0)
    truth = resonance(2, 32, 0.0)
    step, band2 = pm.band_step(L_COIL, band1, table)
    assert band2 == pytest.approx(truth, abs=1e6)

    # a step read at one frequency would miss by several MHz, so the test can tell
    plain = C_PASSIVE[1] - C_PASSIVE[2]
    total = 1 / ((2 * math.pi * band1) ** 2 * L_COIL)
    missed = 1 / (2 * math.pi * math.sqrt(L_COIL * (total - plain)))
    assert abs(missed - truth) > 5e6
    assert step > plain


def test_model_in_band_2_from_the_block_runs():
    coil = {"l_clover": L_COIL, "l_loop": L_COIL, "l_agg": 1e-9, "m_loop": 70e-12, "m_clover": 1e-12}
    model = pm.parameters(tune(), admittance(), coil)
    assert model["C_bit5"] == pytest.approx(32 * C_UNIT, rel=1e-6)
    assert pm.model_carrier(model, 32, 0.6, 1) == pytest.approx(resonance(1, 32, 0.0), abs=1e3)
    assert pm.model_carrier(model, 32, 0.6, 2) == pytest.approx(resonance(2, 32, 0.0), abs=1e6)


def test_bands_swapped_fail():
    table = admittance({1: C_PASSIVE[2], 2: C_PASSIVE[1]})
    with pytest.raises(MeasureError, match="band step"):
        pm.band_step(L_COIL, resonance(2, 32, 0.0), table)


def tank_log(table):
    lines = []
    for band, codes in table.items():
        for code, (g, b) in codes.items():
            lines.append(f"g_band{band}_code_{code} = " + " ".join(f"{value:.9g}" for value in g))
            lines.append(f"b_band{band}_code_{code} = " + " ".join(f"{value:.9g}" for value in b))
    return "\n".join(lines) + "\n"


def test_tank_log_read_by_band_and_code():
    table = admittance()
    read = pm.read_tank(tank_log(table))
    assert sorted(read) == [1, 2]
    assert sorted(read[1]) == list(pm.AC_CODES)
    assert read[2][32][1] == pytest.approx(table[2][32][1], rel=1e-8)
    assert read[1][32][0] == pytest.approx(table[1][32][0], rel=1e-8)


def test_tank_log_without_band_2_fails():
    text = "\n".join(line for line in tank_log(admittance()).splitlines() if "band2" not in line)
    with pytest.raises(MeasureError, match="g_band2_code_32"):
        pm.read_tank(text)


def test_garbled_tank_log_fails():
    lines = tank_log(admittance()).splitlines()
    garbled = [line.rsplit(" ", 1)[0] + " nan)" if line.startswith("b_band2") else line for line in lines]
    with pytest.raises(MeasureError, match="b_band2_code_32"):
        pm.read_tank("\n".join(garbled))
    doubled = lines + [lines[0]]
    with pytest.raises(MeasureError, match="found 2"):
        pm.read_tank("\n".join(doubled))


def test_coverage_printed_for_each_band(capsys):
    # codes tile 5.00 to 5.50 GHz and 5.60 to 6.00 GHz, half overlapping,
    # so band 1 is covered and band 2 has a 100 MHz hole
    carriers = {}
    for code in range(64):
        low = 5.00e9 + code * 15.625e6 if code < 32 else 5.60e9 + (code - 32) * 12.5e6
        width = 31.25e6 if code < 32 else 25e6
        carriers[code] = [low, low + width]
    carriers[31] = [5.48e9, 5.50e9]
    pm.print_coverage(carriers, "test")
    pm.print_coverage(carriers, "test", band=2)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["model_gap_mhz"]) == 0
    assert float(printed["model_gap_mhz_band2"]) == pytest.approx(100, abs=1e-3)
    assert float(printed["model_overlap_min_pct_band2"]) < 0
