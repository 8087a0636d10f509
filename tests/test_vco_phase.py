"""The compiled phase-domain model against its own equations, in ngspice."""

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import phase_model as pm  # noqa: E402

MODEL = {"L": 3e-9, "C_fixed": 0.26e-12, "V_mid": 0.6, "C_var1": -6e-15, "C_var2": -2e-15, "Q": 7.0,
         "A": 0.9, "L_agg": 1e-9, "M": 70e-12,
         "C_bit0": 1.4e-15, "C_bit1": 2.9e-15, "C_bit2": 5.7e-15, "C_bit3": 11.5e-15, "C_bit4": 23e-15,
         "C_bit5": 45e-15}


def tank(code, control):
    bank = sum(MODEL[f"C_bit{bit}"] for bit in range(6) if code >> bit & 1)
    offset = control - MODEL["V_mid"]
    return MODEL["C_fixed"] + bank + MODEL["C_var1"] * offset + MODEL["C_var2"] * offset ** 2


def carrier(code, control):
    return 1 / (2 * math.pi * math.sqrt(MODEL["L"] * tank(code, control)))


@pytest.fixture(scope="module")
def model_env(tmp_path_factory):
    return pm.compile_model(str(tmp_path_factory.mktemp("vco_phase")))


def test_tuning_follows_each_bit_and_the_varactor(model_env, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    carriers = pm.model_tuning(MODEL, model_env, "test", (0.2, 1.0))
    for code in (0, 1, 2, 4, 8, 16, 32, 63):
        for index, control in enumerate((0.2, 1.0)):
            assert carriers[code][index] == pytest.approx(carrier(code, control), rel=2e-4)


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
