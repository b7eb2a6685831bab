# ============================================================================
# test_dtc_figures.py: known answers for the dtc bench's range and INL rows
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dtc  # noqa: E402
from ge import dtc_char  # noqa: E402
from ge.measure import MeasureError  # noqa: E402

COARSE0 = dtc.COARSE0


# ---------------------------------------------------------------- range_ns
def test_range_is_the_full_scale_at_the_largest_trim():
    scales = np.array([0.9, 1.3, 1.7, 2.1, 2.4]) * 1e-9
    assert dtc.range_figure(COARSE0, scales) == pytest.approx(2.4)


def test_range_follows_the_trim_not_the_position():
    settings = [(255, 0), (0, 0), (128, 0), (0, 1), (255, 1)]
    scales = np.array([2.4, 0.9, 1.7, 0.5, 1.2]) * 1e-9
    assert dtc.range_figure(settings, scales) == pytest.approx(2.4)


def test_range_ignores_the_high_range_setting():
    settings = COARSE0 + [(0, 1), (255, 1)]
    scales = np.array([0.9, 1.3, 1.7, 2.1, 2.4, 0.5, 3.0]) * 1e-9
    assert dtc.range_figure(settings, scales) == pytest.approx(2.4)


def test_range_fails_on_mismatched_lists():
    with pytest.raises(MeasureError):
        dtc.range_figure(COARSE0, np.array([0.9, 1.3]) * 1e-9)


# ---------------------------------------------------------------- inl_ps
def test_inl_is_the_worse_run_in_both_orders():
    assert dtc.inl_figure({"inl_0v5": 12e-12, "inl_0v3": 31e-12}) == pytest.approx(31)
    assert dtc.inl_figure({"inl_0v5": 31e-12, "inl_0v3": 12e-12}) == pytest.approx(31)


def test_inl_needs_both_runs():
    assert dtc.inl_figure({"inl_0v5": 12e-12}) is None
    assert dtc.inl_figure({"inl_0v3": 12e-12}) is None
    assert dtc.inl_figure({}) is None


def test_inl_of_a_known_bow_through_the_bench_chain():
    # a parabola, 0 at the middle code and 40 ps at both ends
    codes = np.array(dtc_char.accumulator_order())
    x = codes / 127.0
    bow = 40e-12 * (x - 0.5) ** 2 * 4        # 0 at the middle, 40 ps at the ends
    delays = 1.6e-9 * x + bow
    inl, slope, _ = dtc_char.inl_best_line(codes, delays)
    # its best line is flat at the mean a/3 (a = 40 ps), so the ends sit
    # 2a/3 = 26.7 ps from it
    assert inl == pytest.approx(40e-12 * (1 - 1 / 3), rel=0.02)
    assert slope == pytest.approx(1.6e-9 / 127, rel=0.01)
    inl_small = dtc_char.inl_best_line(codes, 1.6e-9 * x + bow / 2)[0]
    assert inl_small == pytest.approx(inl / 2, rel=0.01)
    figure = dtc.inl_figure({"inl_0v5": inl_small, "inl_0v3": inl})
    assert figure == pytest.approx(inl * 1e12)


# ---------------------------------------------------------------- full scale
def test_full_scale_is_late_minus_early_code():
    codes = dtc_char.accumulator_order()
    delays = [0.3e-9 + 1.75e-9 * c / 127 for c in codes]
    assert dtc_char.full_scale(codes, delays) == pytest.approx(1.75e-9)
    delays = [0.3e-9 + 0.875e-9 * c / 127 for c in codes]
    assert dtc_char.full_scale(codes, delays) == pytest.approx(0.875e-9)


def test_full_scale_missing_or_garbled_fails():
    with pytest.raises(MeasureError):
        dtc_char.full_scale([1, 126], [0.0, 1e-9])
    with pytest.raises(MeasureError):
        dtc_char.full_scale([0, 127], [np.nan, 1e-9])
