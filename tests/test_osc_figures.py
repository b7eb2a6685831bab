# ============================================================================
# test_osc_figures.py: known answers for the osc bench's printed figures
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc  # noqa: E402


def table(ends, powers=None):
    """{band: rows at osc.VCTRL} from {band: (f_low, f_high)} in MHz."""
    out = {}
    for band, (lo, hi) in ends.items():
        p_vco, p_buf = (powers or {}).get(band, (2e-3, 1e-3))
        out[band] = [{"freq": f * 1e6, "p_vco": p_vco, "p_buf": p_buf} for f in (lo, hi)]
    return out


# band 0 fastest; overlaps (slow_hi - fast_lo) / (slow_hi - slow_lo):
# 0/1: (1150 - 1100) / 500 = 0.10, 1/2: (900 - 650) / 400 = 0.625,
# 2/3: (560 - 500) / 300 = 0.20
FOUR = {0: (1100, 1800), 1: (650, 1150), 2: (500, 900), 3: (260, 560)}


def test_range_from_the_slowest_and_fastest_band():
    figures = osc.figures(table(FOUR))
    # slowest band (3) at the lowest vctrl, fastest band (0) at the highest
    assert figures["fmin_mhz"] == pytest.approx(260)
    assert figures["fmax_mhz"] == pytest.approx(1800)


def test_range_does_not_depend_on_band_order_in_the_table():
    shuffled = {b: FOUR[b] for b in (2, 0, 3, 1)}
    figures = osc.figures(table(shuffled))
    assert figures["fmin_mhz"] == pytest.approx(260)
    assert figures["fmax_mhz"] == pytest.approx(1800)


def test_least_overlap_known_answer():
    assert osc.figures(table(FOUR))["overlap_min_pct"] == pytest.approx(10.0)


def test_least_overlap_in_both_orders():
    # the least overlap at the slow end instead of the fast end
    ends = {0: (1000, 1800), 1: (650, 1150), 2: (500, 900), 3: (260, 560)}
    # 0/1: 150/500 = 30 %, 1/2: 62.5 %, 2/3: 20 %
    assert osc.figures(table(ends))["overlap_min_pct"] == pytest.approx(20.0)
    ends = {0: (1100, 1800), 1: (650, 1150), 2: (500, 900), 3: (260, 540)}
    # 0/1: 10 %, 2/3: 40/280 = 14.3 %
    assert osc.figures(table(ends))["overlap_min_pct"] == pytest.approx(10.0)


def test_a_gap_reads_negative():
    ends = {0: (1200, 1800), 1: (650, 1150)}
    assert osc.figures(table(ends))["overlap_min_pct"] == pytest.approx(-10.0)


def test_kvco_spread_both_ends():
    span = osc.VCTRL[1] - osc.VCTRL[0]
    figures = osc.figures(table(FOUR))
    assert figures["kvco_min_mhz_per_v"] == pytest.approx(300 / span)
    assert figures["kvco_max_mhz_per_v"] == pytest.approx(700 / span)


def test_band_order_faults_counted():
    assert osc.figures(table(FOUR))["band_order_faults"] == 0
    ends = dict(FOUR)
    ends[2] = (700, 1200)   # band 2 faster than band 1 at both ends
    assert osc.figures(table(ends))["band_order_faults"] == 2


def test_power_of_the_row_nearest_990_mhz():
    powers = {1: (4e-3, 1.5e-3)}
    ends = {0: (1100, 1800), 1: (650, 985), 2: (500, 900)}
    figures = osc.figures(table(ends, powers))
    assert figures["power_freq_mhz"] == pytest.approx(985)
    assert figures["vco_power_mw"] == pytest.approx(4.0)
    assert figures["obuf_power_mw"] == pytest.approx(1.5)


def test_missing_or_garbled_table_fails():
    with pytest.raises(ValueError):
        osc.figures(table({0: (1100, 1800)}))
    with pytest.raises(ValueError):
        osc.figures(table({0: (1100, 1800), 2: (500, 900), 3: (260, 560)}))
    with pytest.raises(ValueError):
        osc.figures(table({0: (1100, 1800), 1: (650, np.nan)}))
    with pytest.raises(ValueError):
        osc.figures(table({0: (1800, 1100), 1: (650, 1150)}))
    with pytest.raises((KeyError, ValueError)):
        osc.figures({0: [{"freq": 1.1e9}, {"freq": 1.8e9}], 1: [{"freq": 0.65e9}]})
