# ============================================================================
# test_model_analysis.py: known answers for the model's figures
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import analysis as an  # noqa: E402
from model import ge_model as gm  # noqa: E402

F_REF = 50e6


def linear_band(f_mid, kvco=200e6):
    v = np.array([0.45, 0.85, 1.25])
    return v, f_mid + (v - 0.85) * kvco


def trimmed(low=0.5e-9, span=1.5e-9):
    """Full scale rising with trim: low at 0, low + span at 255."""
    return lambda trim, rng: low + span * trim / 255


def plant(full_scale=None, **changes):
    base = dict(bands={0: linear_band(990e6), 1: linear_band(880e6), 2: linear_band(780e6)},
                dtc_delay=gm.ideal_dtc(full_scale or trimmed()))
    base.update(changes)
    return gm.Plant(**base)


def trim_for(n, low=0.5e-9, span=1.5e-9):
    return int(round((127 / 128 / (n * F_REF) - low) / span * 255))


# ---------------------------------------------------------------- spur reading
@pytest.mark.parametrize("bins", [100.0, 100.37])
def test_spur_reads_a_tone_between_bins(bins):
    k = np.arange(2048)
    amp = 1e-3
    x = amp * np.sin(2 * np.pi * bins * k / 2048) + 3e-4 * k
    dbc, at = an.spur_from_phase(x, F_REF)
    assert dbc == pytest.approx(20 * math.log10(math.pi * amp), abs=0.05)
    assert at == pytest.approx(bins * F_REF / 2048, abs=1.5 * F_REF / 2048)


@pytest.mark.parametrize("order", [1, -1])
def test_spur_picks_the_larger_tone_in_either_order(order):
    k = np.arange(2048)
    a, b = (2e-3, 1e-3)[::order]
    x = a * np.cos(2 * np.pi * 200 * k / 2048) + b * np.cos(2 * np.pi * 500 * k / 2048)
    dbc, at = an.spur_from_phase(x, F_REF)
    assert dbc == pytest.approx(20 * math.log10(math.pi * 2e-3), abs=0.05)
    assert at == pytest.approx((200 if order == 1 else 500) * F_REF / 2048)


def test_spur_rejects_garbled_phase():
    x = np.zeros(2048)
    x[7] = np.nan
    with pytest.raises(gm.ModelError):
        an.spur_from_phase(x, F_REF)
    with pytest.raises(gm.ModelError):
        an.spur_from_phase(np.zeros(10), F_REF)


def test_inl_spur_matches_the_closed_loop_estimate():
    # INL of 10 ps as cos(2 pi r) (no correlation with r - 1/2, so the LMS holds):
    # the first harmonic at 0.04 x 50 MHz = 2 MHz, filtered by |H(2 MHz)|
    n = 19.04
    t_out = 1 / (n * F_REF)
    ideal = gm.ideal_dtc(trimmed())

    def with_inl(code, trim, rng):
        r = (127 - code) / 128
        return ideal(code, trim, rng) + 10e-12 * math.cos(2 * math.pi * r)
    p = plant(dtc_delay=with_inl)
    out = an.calibrate(p, n, trim_for(n), 0, 1024 + 2048, record=2048)
    dbc, at = an.spur_from_phase(out["phase"], F_REF)
    icp = out["icp"]
    loop_gain = gm.open_loop_gain(p, n, p.icp_amps[icp], 200e6, 2e6)
    want = 20 * math.log10(math.pi / t_out * 10e-12 * abs(loop_gain / (1 + loop_gain)))
    assert at == pytest.approx(2e6, abs=0.1e6)
    assert dbc == pytest.approx(want, abs=1.0)


# ---------------------------------------------------------------- LMS
@pytest.mark.parametrize("offset", [-15, 15])
def test_lms_converges_from_either_side(offset):
    n = 19.3
    right = trim_for(n)
    out = an.calibrate(plant(), n, right + offset, 0, 64 * 40)
    assert abs(out["trim"] - right) <= 2
    assert not out["cal_fail"]


def test_lms_converges_with_offsets_centred_by_ofs():
    n = 19.3
    p = plant(pump_offset_s=25e-12, sign_offset_s=-8e-12)
    out = an.calibrate(p, n, trim_for(n) - 10, 0, 64 * 40, ofs0=0)
    # ofs centres the lock point on the sign threshold: (sign - pump offset) / step
    assert p.ofs_step_s == pytest.approx(-2e-12)
    assert out["ofs"] == pytest.approx((-8 - 25) / -2, abs=2)
    assert abs(out["trim"] - trim_for(n)) <= 2


def too_short_plant():
    """N = 12.04 (1.661 ns) against full scales of 0.3 to 1.3 ns (range 0) and half
    of that (range 1): too short at every trim of both ranges."""
    return plant(full_scale=lambda trim, rng: (0.3e-9 + 1.0e-9 * trim / 255) / (1 + rng),
                 bands={0: linear_band(602e6)})


def test_full_scale_too_short_ends_at_the_rail_with_the_flag():
    # from reset in range 0 (N < 18): 63 steps to the ceiling, four blocks there, cal_fail;
    # range 1 (half scale) would be further off: no switch
    out = an.calibrate(too_short_plant(), 12.04, 128, 0, 64 * 140)
    assert out["trim"] == an.TRIM_CEILING and out["rng"] == 0 and out["cal_fail"]
    assert not out["switched"]
    first = out["trims"].index(an.TRIM_CEILING)
    assert first == an.TRIM_CEILING - 128 - 1
    assert out["trims"][first:] == [an.TRIM_CEILING] * (len(out["trims"]) - first)
    # the flag four blocks after the ceiling, not at it
    short = an.calibrate(too_short_plant(), 12.04, 128, 0, 64 * (first + 1 + 3))
    assert short["trim"] == an.TRIM_CEILING and not short["cal_fail"]
    assert an.calibrate(too_short_plant(), 12.04, 128, 0, 64 * (first + 1 + 4))["cal_fail"]


def test_too_short_in_range_1_takes_range_0_and_parks_at_its_ceiling():
    # started in range 1 with the switch not yet taken (as from N >= 18): range 1
    # rails, range 0 at SAFE_TRIM rails too, cal_fail at range 0's ceiling, within
    # the 140 blocks of the model bench's calibration case
    out = an.calibrate(too_short_plant(), 12.04, 128, 1, 64 * 140, switched=False)
    assert out["switched"] and out["cal_fail"]
    assert out["trim"] == an.TRIM_CEILING and out["rng"] == 0
    trims = out["trims"]
    # range 1's ceiling after block 62, four rail blocks, range 0 at SAFE_TRIM after block 66
    assert trims[62] == an.TRIM_CEILING and trims[66] == 128 and trims[67] == 129
    # started there as the logic's search would be (the switch taken): fails at once
    again = an.calibrate(too_short_plant(), 12.04, 128, 1, 64 * 80)
    assert again["cal_fail"] and again["rng"] == 1 and not again["trim"] > an.TRIM_CEILING


def test_calibrate_refuses_what_the_logic_cannot_do():
    with pytest.raises(gm.ModelError):
        an.calibrate(plant(), 19.3, an.TRIM_CEILING + 1, 0, 64)
    with pytest.raises(gm.ModelError):
        an.calibrate(plant(ofs_step_s=2e-12), 19.3, 128, 0, 64)


# ---------------------------------------------------------------- bandwidth scan
def test_bandwidth_scan_holds_the_nominal_point_inside_its_spread():
    p = plant()
    scan = an.bw_pm_scan(p, [990e6])
    row = scan["rows"][0]
    # K counted 200 MHz/V at N 19.8: 22.4 units, code 6 (23 units)
    assert row["band"] == 0 and row["icp"] == 6
    icp = p.icp_amps[6]
    assert icp == pytest.approx(23 * 0.952e-6)
    fc, pm = gm.bandwidth_pm(p, 19.8, icp, 200e6)
    assert scan["bw_min"] < fc < scan["bw_max"]
    assert scan["pm_min"] < pm
    # K_vco 12% low with R1 14% low and C 11.5% high is the slowest loop
    slow = gm.Plant(bands=p.bands, r1=p.r1 * 0.86, c1=p.c1 * 1.115, c2=p.c2 * 1.115)
    fc_slow, _ = gm.bandwidth_pm(slow, 19.8, icp, 200e6 * 0.88)
    assert scan["bw_min"] == pytest.approx(fc_slow, rel=0.02)


def test_bandwidth_scan_pump_follows_r1():
    p = plant()
    fixed = an.bw_pm_scan(p, [990e6], cap_factors=(1.0,))
    # a pump current that goes as 1 / R1 takes R1's spread out of the product
    follow = an.bw_pm_scan(p, [990e6], cap_factors=(1.0,),
                           pump_factors=(1 / 0.86, 1.0, 1 / 1.14))
    # K_vco's 1.12 / 0.88 alone is 1.27:1; with R1's spread on top about 1.53:1
    assert follow["bw_max"] / follow["bw_min"] < 1.30
    assert fixed["bw_max"] / fixed["bw_min"] > 1.45
    # the nominal R1 row is the same in both; the slowest loop with the pump following
    # is K 12 % low at the nominal pump and R1 within a few per cent
    fc, _ = gm.bandwidth_pm(p, 19.8, p.icp_amps[6], 200e6 * 0.88)
    assert follow["bw_min"] == pytest.approx(fc, rel=0.05)
    with pytest.raises(gm.ModelError):
        an.bw_pm_scan(p, [990e6], pump_factors=(1.0, 1.0))


def test_bandwidth_scan_picks_the_band_nearest_mid_range():
    p = plant()
    rows = an.bw_pm_scan(p, [870e6, 880e6, 990e6])["rows"]
    assert [r["band"] for r in rows] == [1, 1, 0]


def test_bandwidth_scan_fails_where_no_band_reaches():
    with pytest.raises(gm.ModelError):
        an.bw_pm_scan(plant(), [1200e6])


# ---------------------------------------------------------------- plant fitting
def test_endpoint_dtc_interpolates_and_never_extrapolates():
    settings = [(0, 0), (128, 0), (255, 0), (0, 1), (255, 1)]
    measured = [1e-9, 2e-9, 1e-9, 3e-9, 1e-9, 4e-9, 1e-9, 1.5e-9, 1e-9, np.nan]
    d = gm.endpoint_dtc(settings, measured)
    assert d(127, 64, 0) == pytest.approx(2.5e-9)
    assert d(0, 64, 0) == pytest.approx(1e-9)
    assert d(127, 0, 1) == pytest.approx(1.5e-9)
    assert d(127, 200, 1) is None          # its upper end had no edge
    assert d(10, 0, 2) is None
    with pytest.raises(gm.ModelError):
        gm.endpoint_dtc(settings, measured[:-1])


@pytest.mark.parametrize("order", [1, -1])
def test_amplitude_for_scale_known_answer(order):
    points = [(0.4, 2.72e-9), (0.6, 2.72e-9 * 0.4 / 0.6)][::order]
    amp = an.amplitude_for_scale(*points[0], *points[1], 1.661e-9)
    assert amp == pytest.approx(0.4 * 2.72 / 1.661, rel=1e-9)
    with pytest.raises(gm.ModelError):
        an.amplitude_for_scale(0.4, 2e-9, 0.4, 2e-9, 1e-9)


def test_walk_bands_brackets_the_channels():
    # bands 13% apart, band 0 fastest; mid-range frequency of band b: 1300 / 1.13^b MHz
    table = {b: linear_band(1300e6 / 1.13 ** b, 250e6 / 1.13 ** b) for b in range(16)}
    asked = []

    def measure(band):
        asked.append(band)
        return table[band]
    curves = an.walk_bands(measure, 3, 600e6, 1000e6)
    mids = {b: c[1][1] for b, c in curves.items()}
    assert sorted(asked) == sorted(set(asked))
    assert max(mids.values()) >= 1000e6 and min(mids.values()) <= 600e6
    assert sorted(curves) == list(range(min(curves), max(curves) + 1))
    # one band more on either side would be wasted runs
    assert sorted(curves) == [2, 3, 4, 5, 6, 7]
    scan = an.bw_pm_scan(gm.Plant(bands=curves), an.channels())
    assert len(scan["rows"]) == 41


@pytest.mark.parametrize("order", [1, -1])
def test_bandwidth_scan_takes_the_extremes_over_channels(order):
    p = gm.Plant(bands={0: linear_band(990e6), 1: linear_band(700e6, 150e6)})
    singles = [an.bw_pm_scan(p, [f]) for f in (700e6, 990e6)]
    scan = an.bw_pm_scan(p, [700e6, 990e6][::order])
    lows = [s["bw_min"] for s in singles]
    highs = [s["bw_max"] for s in singles]
    margins = [s["pm_min"] for s in singles]
    assert min(lows) < max(lows) and min(highs) < max(highs) and min(margins) < max(margins)
    assert scan["bw_min"] == min(lows)
    assert scan["bw_max"] == max(highs)
    assert scan["pm_min"] == min(margins)


def test_band_choice_is_nearest_mid_range_where_bands_overlap():
    p = gm.Plant(bands={b: linear_band(f, 400e6) for b, f in ((0, 990e6), (1, 880e6),
                                                              (2, 780e6))})
    assert an.band_for(p, 900e6)[0] == 1
    assert an.band_for(p, 960e6)[0] == 0
    assert an.band_for(p, 800e6)[0] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_spur_scan_reports_the_worst_channel(order):
    ideal = gm.ideal_dtc(trimmed())

    def with_inl(code, trim, rng):
        return ideal(code, trim, rng) + 10e-12 * math.cos(2 * math.pi * (127 - code) / 128)
    p = plant(dtc_delay=with_inl)
    scan = an.spur_scan(p, [19.04, 19.3][::order], lambda n: (trim_for(n), 0),
                        settle=512, record=1024)
    values = [row["dbc"] for row in scan["rows"]]
    assert max(values) - min(values) > 3
    assert scan["spur_dbc"] == max(values)
    assert scan["worst"]["n"] == 19.04


def test_lms_converges_with_the_offset_near_the_ofs_range_end():
    # 120 ps of pump offset at -2 ps a code: the lock-point loop walks ofs to about +60 of +63
    n = 19.3
    p = plant(pump_offset_s=120e-12)
    out = an.calibrate(p, n, trim_for(n) - 10, 0, 64 * 100, ofs0=0)
    assert out["ofs"] == pytest.approx(60, abs=2)
    scale = trimmed()(out["trim"], 0)
    assert abs(scale / (127 / 128 / (n * F_REF)) - 1) <= 0.01


def test_spur_record_starts_once_the_trim_has_parked():
    n = 19.3
    out = an.calibrate(plant(), n, trim_for(n) - 20, 0, 0, record=1024, settle_max=64 * 60)
    assert out["record_from"] >= 17 * 64 and out["record_from"] % 64 == 0
    assert out["phase"].size == 1024
    during = out["trims"][out["record_from"] // 64:]
    assert max(during) - min(during) <= 2 and abs(out["trim"] - trim_for(n)) <= 2
    assert not an.parked([10, 11, 12, 13, 14, 15, 16, 17])
    assert an.parked([12, 13, 14, 15, 14, 13, 12, 13]) and not an.parked([12, 13, 12])
