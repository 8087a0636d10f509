"""The startup bench's post-processing on synthetic envelopes."""

import importlib.util
import os

import numpy as np
import pytest

from measure import MeasureError

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
spec = importlib.util.spec_from_file_location("startup_post", os.path.join(ROOT, "benches", "startup_post.py"))
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)


def tank(tau, start=3e-9, after_step=1.0):
    """A carrier whose envelope grows as 1 - exp(-(t - start) / tau), scaled after the TRIM step."""
    t = np.arange(0.0, post.STOP, 2e-12)
    grow = np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    amplitude = 0.4 * (1e-3 + grow) * np.where(t > post.STEP, after_step, 1.0)
    return t, amplitude * np.sin(2 * np.pi * 5.1e9 * t)


def test_settled_start_up_gives_t90():
    t, v = tank(2e-9)
    rise, dip, _, _, _ = post.figures(t, v)
    assert rise == pytest.approx(3e-9 + 2e-9 * np.log(10), abs=0.3e-9)
    assert dip == pytest.approx(100.0, abs=1.0)


def test_dip_after_the_trim_step_is_seen():
    t, v = tank(2e-9, after_step=0.8)
    _, dip, _, _, _ = post.figures(t, v)
    assert dip == pytest.approx(80.0, abs=1.0)


def test_core_still_growing_at_the_step_is_refused():
    # the envelope still grows by about 1.4% over the final span
    t, v = tank(30e-9)
    with pytest.raises(MeasureError, match="not settled"):
        post.figures(t, v)


def test_short_transient_fails():
    t, v = tank(2e-9)
    keep = t < post.STEP
    with pytest.raises(MeasureError, match="before"):
        post.figures(t[keep], v[keep])
