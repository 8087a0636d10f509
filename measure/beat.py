"""Beat of a pulled oscillator against its tone, and Adler's lock range from two tones."""

import math

import numpy as np

from . import MeasureError
from .freq import crossings


def beat_phase(t, v, f_tone):
    """Phase of the tone at each rising crossing of v, less the crossings counted, in cycles.

    Returns the crossing times and the phase. The phase gains one cycle per
    beat period when the tone lies above the oscillator, and loses one when it
    lies below.
    """
    if not (math.isfinite(f_tone) and f_tone > 0):
        raise MeasureError(f"bad tone frequency {f_tone!r}")
    edges = crossings(t, v, 0.0, "rise")
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising crossings; no oscillation")
    return edges, f_tone * edges - np.arange(len(edges))


def beat(t, v, f_tone, t_start, t_stop, least=2):
    """Signed beat, tone less oscillator, over whole beat periods between t_start and t_stop.

    The beat phase at the first crossing after t_start is the reference, and
    the beat is read at the last time it has moved by a whole number of
    cycles from it, so no part-period enters. At least `least` whole beat
    periods must fit.
    """
    if t_stop <= t_start:
        raise MeasureError(f"window {t_start:g} to {t_stop:g} s is empty")
    edges, phase = beat_phase(t, v, f_tone)
    keep = (edges >= t_start) & (edges <= t_stop)
    edges, phase = edges[keep], phase[keep]
    if len(edges) < 3:
        raise MeasureError(f"{len(edges)} rising crossings between {t_start:g} and {t_stop:g} s; no oscillation")
    moved = phase - phase[0]
    sign = 1.0 if moved[-1] >= 0 else -1.0
    moved = sign * moved
    periods = math.floor(moved[-1])
    if periods < least:
        raise MeasureError(f"{max(periods, 0)} whole beat periods between {t_start:g} and {t_stop:g} s, "
                           f"need {least}; locked, or the window is too short")

    # first crossing that reaches the last whole period, interpolated
    index = int(np.argmax(moved >= periods))
    share = (periods - moved[index - 1]) / (moved[index] - moved[index - 1])
    end = edges[index - 1] + share * (edges[index] - edges[index - 1])
    return sign * periods / (end - edges[0])


def two_tone(first, second):
    """Carrier and lock range from two (tone, signed beat) pairs on either side of the carrier.

    Each beat obeys beat^2 = (tone - f0)^2 - fL^2, with the sign of
    tone - f0. Returns (f0, fL).
    """
    (tone_a, beat_a), (tone_b, beat_b) = first, second
    for value in (tone_a, beat_a, tone_b, beat_b):
        if not math.isfinite(value):
            raise MeasureError("tone or beat is not a number")
    if tone_a == tone_b:
        raise MeasureError("the two tones are equal")
    if beat_a == 0 or beat_b == 0 or (beat_a > 0) == (beat_b > 0):
        raise MeasureError(f"beats {beat_a:g} and {beat_b:g} Hz do not lie on either side of the carrier")
    f0 = 0.5 * (tone_a + tone_b) - (beat_a ** 2 - beat_b ** 2) / (2 * (tone_a - tone_b))
    for tone, value in ((tone_a, beat_a), (tone_b, beat_b)):
        if (tone - f0 > 0) != (value > 0):
            raise MeasureError(f"tone {tone:g} Hz beats {value:g} Hz, on the other side of the solved "
                               f"carrier {f0:g} Hz")
    square = (tone_a - f0) ** 2 - beat_a ** 2
    if square < 0:
        raise MeasureError(f"beat {abs(beat_a):g} Hz exceeds the offset {abs(tone_a - f0):g} Hz")
    return f0, math.sqrt(square)
