"""Known-answer tests of the beat and two-tone measures."""

import math

import numpy as np
import pytest

from measure import MeasureError
from measure.beat import beat, beat_phase, two_tone
from measure.freq import frequency

F_CARRIER = 5.2e9
F_LOCK = 12e6


def pulled(offset, lock=F_LOCK, stop=400e-9, step=2e-12, carrier=F_CARRIER):
    """An oscillator pulled by a tone `offset` above it, from the closed form of Adler's equation.

    The tone's phase leads the oscillator's by psi, with
    d psi / dt = 2 pi (offset - lock sin psi).
    """
    t = np.arange(0.0, stop, step)
    a = 2 * math.pi * abs(offset)
    b = 2 * math.pi * lock
    w = math.sqrt(a * a - b * b)
    psi = np.unwrap(2 * np.arctan((b + w * np.tan(0.5 * w * t)) / a))
    psi = math.copysign(1.0, offset) * psi
    tone = carrier + offset
    return t, np.cos(2 * math.pi * tone * t - psi), tone


def test_unpulled_beat_and_its_sign():
    t = np.arange(0.0, 300e-9, 2e-12)
    v = np.sin(2 * math.pi * F_CARRIER * t)
    assert beat(t, v, F_CARRIER + 20e6, 0, 300e-9) == pytest.approx(20e6, rel=1e-4)
    assert beat(t, v, F_CARRIER - 20e6, 0, 300e-9) == pytest.approx(-20e6, rel=1e-4)


def test_adler_beat():
    expected = math.sqrt(20e6 ** 2 - F_LOCK ** 2)
    t, v, tone = pulled(20e6)
    assert beat(t, v, tone, 20e-9, 390e-9) == pytest.approx(expected, rel=2e-3)
    t, v, tone = pulled(-20e6)
    assert beat(t, v, tone, 20e-9, 390e-9) == pytest.approx(-expected, rel=2e-3)


def test_whole_periods_beat_a_plain_mean():
    # 2.5 beat periods: the plain mean frequency carries half a slow period
    expected = math.sqrt(20e6 ** 2 - F_LOCK ** 2)
    t, v, tone = pulled(20e6, stop=170e-9)
    start, stop = 5e-9, 5e-9 + 2.5 / expected
    plain = tone - frequency(t, v, start, stop)
    assert abs(plain / expected - 1) > 0.02
    assert beat(t, v, tone, start, stop) == pytest.approx(expected, rel=2e-3)


def test_locked_or_short_fails():
    t = np.arange(0.0, 200e-9, 2e-12)
    v = np.sin(2 * math.pi * F_CARRIER * t + 0.4)
    with pytest.raises(MeasureError, match="whole beat periods"):
        beat(t, v, F_CARRIER, 0, 200e-9)
    t, v, tone = pulled(20e6, stop=100e-9)
    with pytest.raises(MeasureError, match="whole beat periods"):
        beat(t, v, tone, 10e-9, 100e-9)


def test_garbled_input_fails():
    with pytest.raises(MeasureError):
        beat([0.0, 2e-9, 1e-9], [0.0, 1.0, -1.0], 5e9, 0, 2e-9)
    t = np.arange(0.0, 10e-9, 2e-12)
    with pytest.raises(MeasureError, match="no oscillation"):
        beat(t, np.zeros_like(t), 5e9, 0, 10e-9)
    with pytest.raises(MeasureError, match="tone"):
        beat_phase(t, np.sin(2 * math.pi * 5e9 * t), float("nan"))


def adler(tone, carrier=F_CARRIER, lock=F_LOCK):
    offset = tone - carrier
    return math.copysign(math.sqrt(offset ** 2 - lock ** 2), offset)


def test_two_tone_known_answer_in_both_orders():
    upper = (F_CARRIER + 20e6, adler(F_CARRIER + 20e6))
    lower = (F_CARRIER - 17e6, adler(F_CARRIER - 17e6))
    for first, second in ((upper, lower), (lower, upper)):
        f0, lock = two_tone(first, second)
        assert f0 == pytest.approx(F_CARRIER, abs=1.0)
        assert lock == pytest.approx(F_LOCK, rel=1e-9)


def test_two_tone_is_not_fooled_by_a_placed_carrier():
    # tones placed 20 MHz about a carrier read 2 MHz high
    placed = F_CARRIER + 2e6
    upper = (placed + 20e6, adler(placed + 20e6))
    lower = (placed - 20e6, adler(placed - 20e6))
    f0, lock = two_tone(upper, lower)
    assert f0 == pytest.approx(F_CARRIER, abs=1.0)
    assert lock == pytest.approx(F_LOCK, rel=1e-9)
    single = math.sqrt(20e6 ** 2 - upper[1] ** 2)
    assert abs(single / F_LOCK - 1) > 0.2


def test_two_tone_refuses_bad_beats():
    upper = (F_CARRIER + 20e6, adler(F_CARRIER + 20e6))
    lower = (F_CARRIER - 20e6, adler(F_CARRIER - 20e6))
    with pytest.raises(MeasureError, match="either side"):
        two_tone(upper, (lower[0], -lower[1]))
    with pytest.raises(MeasureError, match="exceeds"):
        two_tone((upper[0], 25e6), (lower[0], -25e6))
    with pytest.raises(MeasureError, match="not a number"):
        two_tone((upper[0], float("nan")), lower)
    with pytest.raises(MeasureError, match="equal"):
        two_tone(upper, (upper[0], -upper[1]))


def test_measured_beats_give_the_lock_range():
    pairs = []
    for offset in (20e6, -20e6):
        t, v, tone = pulled(offset)
        pairs.append((tone, beat(t, v, tone, 20e-9, 390e-9)))
    f0, lock = two_tone(*pairs)
    assert f0 == pytest.approx(F_CARRIER, abs=50e3)
    assert lock == pytest.approx(F_LOCK, rel=1e-2)
