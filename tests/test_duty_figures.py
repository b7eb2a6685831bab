# ============================================================================
# test_duty_figures.py: known answers for the duty bench's duty_pct row
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402
from ge import measure, vco_char  # noqa: E402

VDD = 1.8


def clock(freq, share, stop=40e-9, step=1e-12, edge=30e-12):
    """A clock with linear edges whose crossing duty at VDD/2 is share."""
    t = np.arange(0.0, stop, step)
    phase = (t * freq) % 1.0 / freq
    high = share / freq
    v = np.clip((phase + edge / 2) / edge, 0, 1) * np.clip((high + edge / 2 - phase) / edge, 0, 1)
    return t, VDD * v


def test_crossing_duty_known_answers():
    for share in (0.30, 0.47, 0.53):
        t, v = clock(1e9, share)
        assert measure.duty(t, v, VDD / 2) == pytest.approx(share, abs=1e-3)


def test_band_duty_through_the_window_figures():
    t, v = clock(600e6, 0.515, stop=60e-9)
    row = vco_char.window_figures(t, v, VDD, [(5e-9, 55e-9)])[0]
    assert row["duty"] == pytest.approx(0.515, abs=1e-3)
    assert row["freq"] == pytest.approx(600e6, rel=1e-4)


def test_duty_figure_is_the_band_farthest_from_half_in_both_orders():
    assert duty.duty_figure({"duty_low_band_pct": 50.4, "duty_high_band_pct": 51.7}) \
        == pytest.approx(51.7)
    assert duty.duty_figure({"duty_low_band_pct": 51.7, "duty_high_band_pct": 50.4}) \
        == pytest.approx(51.7)
    # below half counts as far as above
    assert duty.duty_figure({"duty_low_band_pct": 51.0, "duty_high_band_pct": 47.5}) \
        == pytest.approx(47.5)
    assert duty.duty_figure({"duty_low_band_pct": 47.5, "duty_high_band_pct": 51.0}) \
        == pytest.approx(47.5)


def test_duty_figure_garbled_or_missing_fails():
    for values in ({}, {"duty_low_band_pct": np.nan, "duty_high_band_pct": 50.0},
                   {"duty_low_band_pct": 0.51, "duty_high_band_pct": 150.0}):
        with pytest.raises(ValueError):
            duty.duty_figure(values)
