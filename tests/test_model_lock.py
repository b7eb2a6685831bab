# ============================================================================
# test_model_lock.py: ge_vco's input in C2, and the locked error over every code
# ============================================================================
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import analysis as an  # noqa: E402
from model import ge_model as gm  # noqa: E402

F_REF = 50e6
C_IN = ((0.45, 0.85, 1.25), (0.3e-12, 0.35e-12, 0.6e-12))


def linear_band(f_mid, kvco=250e6):
    v = np.array([0.45, 0.85, 1.25])
    return v, f_mid + (v - 0.85) * kvco


BANDS = {b: linear_band(f) for b, f in enumerate([1050e6, 950e6, 860e6, 780e6, 700e6, 630e6,
                                                 570e6])}
LOW, SPAN = 0.5e-9, 1.5e-9
SCANS = {0: [(t, LOW + SPAN * t / 255) for t in (0, 64, 128, 192, 255)]}


def bowed(amplitude):
    """A DTC whose full scale follows trim linearly, with a bow of `amplitude` at mid code."""
    def delay(code, trim, rng):
        if rng != 0:
            return None
        full = LOW + SPAN * trim / 255
        return 1e-9 + code / 127 * full + amplitude * math.sin(math.pi * code / 127)
    return delay


# ---------------------------------------------------------------- ge_vco's input
def test_input_capacitance_interpolates_and_holds():
    p = gm.Plant(bands=BANDS, c_in=C_IN)
    p.check()
    assert p.c_vco(0.85) == pytest.approx(0.35e-12)
    assert p.c_vco(1.05) == pytest.approx(0.475e-12)
    assert p.c_vco(0.2) == pytest.approx(0.3e-12) and p.c_vco(1.6) == pytest.approx(0.6e-12)
    assert p.c2_at(1.25) == pytest.approx(p.c2 + 0.6e-12)
    assert gm.Plant(bands=BANDS).c2_at(0.85) == p.c2


def test_bad_input_capacitance_is_refused():
    for c_in in (((0.85, 0.45), (1e-13, 1e-13)), ((0.45, 0.85), (1e-13, -1e-13)),
                 ((0.45, 0.85), (1e-13,))):
        with pytest.raises(gm.ModelError):
            gm.Plant(bands=BANDS, c_in=c_in).check()


def test_loop_filter_holds_the_input_at_the_start():
    p = gm.Plant(bands=BANDS, c_in=C_IN)
    loop = gm.Loop(p, 1.25)
    assert loop.filter.c2 == pytest.approx(p.c2 + 0.6e-12)
    assert gm.Loop(gm.Plant(bands=BANDS), 1.25).filter.c2 == pytest.approx(p.c2)


def test_bandwidth_scan_adds_the_input_to_c2():
    base = gm.Plant(bands=BANDS)
    with_in = gm.Plant(bands=BANDS, c_in=C_IN)
    for p in (base, with_in):
        p.check()
    one = [800e6]
    a = an.bw_pm_scan(with_in, one, res_factors=[1.0], cap_factors=[1.0])["rows"][0]
    v = a["vctrl"]
    # the same as a plain plant whose C2 holds the input at the locked vctrl
    plain = dataclasses.replace(base, c2=base.c2 + with_in.c_vco(v))
    b = an.bw_pm_scan(plain, one, res_factors=[1.0], cap_factors=[1.0])["rows"][0]
    assert a["bw_min"] == pytest.approx(b["bw_min"], rel=1e-9)
    assert a["pm_min"] == pytest.approx(b["pm_min"], rel=1e-9)
    assert a["c2"] == pytest.approx(plain.c2)
    # and not the same as leaving it out: C2 up by a quarter costs margin
    c = an.bw_pm_scan(base, one, res_factors=[1.0], cap_factors=[1.0])["rows"][0]
    assert a["pm_min"] < c["pm_min"] - 1.0
    # the MIM spread scales ge_lpf's capacitors only
    d = an.bw_pm_scan(with_in, one, res_factors=[1.0], cap_factors=[2.0])["rows"][0]
    doubled = dataclasses.replace(base, c1=2 * base.c1, c2=2 * base.c2 + with_in.c_vco(v))
    e = an.bw_pm_scan(doubled, one, res_factors=[1.0], cap_factors=[1.0])["rows"][0]
    assert d["bw_min"] == pytest.approx(e["bw_min"], rel=1e-9)


def test_at_lock_folds_the_input_in():
    p = gm.Plant(bands=BANDS, c_in=C_IN)
    p.check()
    lock = p.at_lock(1.25)
    assert lock.c2 == pytest.approx(p.c2 + 0.6e-12) and not len(lock.c_in)


# ---------------------------------------------------------------- channels and trims
def test_lock_channels_walk_every_code():
    for n in an.LOCK_NS:
        assert len(an.codes_walked(n, 256)) == 128, n
        assert 600e6 <= n * F_REF <= 1000e6
    assert 700e6 <= 16.6171875 * F_REF <= 900e6 and 16.6171875 in an.LOCK_NS
    # the lock row's channel: fraction 0.8, five codes
    assert len(an.codes_walked(19.8, 512)) == 5


def test_lock_trim_follows_the_logic_ranges():
    scans = {0: [(0, 1.1e-9), (255, 2.7e-9)], 1: [(0, 0.45e-9), (255, 1.6e-9)]}
    # N 12.5: range 0, 127/128 of 1.6 ns
    trim, rng = an.lock_trim(scans, 12.5)
    assert rng == 0 and trim == round((1.5875e-9 - 1.1e-9) / 1.6e-9 * 255)
    # N 19: range 1 first
    trim, rng = an.lock_trim(scans, 19.0)
    want = 127 / 128 / (19 * F_REF)
    assert rng == 1 and trim == round((want - 0.45e-9) / 1.15e-9 * 255)
    # N 17.9: range 0 does not reach 1.108 ns: the other range, as ge_lms at the rail
    assert an.lock_trim({0: [(0, 1.2e-9), (255, 2.7e-9)], 1: scans[1]}, 17.9)[1] == 1
    with pytest.raises(gm.ModelError):
        an.lock_trim({0: scans[0]}, 19.9)
    # N 18.4 (1.079 ns): range 1 reaches it at trim 246 only, above ge_lms's ceiling 191
    # (0.937 ns there): range 0, as the logic after its rail
    ff = {0: [(0, 0.94e-9), (255, 2.36e-9)], 1: [(0, 0.45e-9), (255, 1.1e-9)]}
    trim, rng = an.lock_trim(ff, 18.4)
    assert rng == 0 and trim == round((127 / 128 / (18.4 * F_REF) - 0.94e-9) / 1.42e-9 * 255)


def test_ranged_dtc_takes_each_range_its_curve():
    delay = gm.ranged_dtc({0: lambda c, t, r: 1e-9 + c * 1e-11, 1: lambda c, t, r: 2e-9})
    assert delay(10, 5, 0) == pytest.approx(1.1e-9) and delay(10, 5, 1) == 2e-9
    assert gm.ranged_dtc({0: lambda c, t, r: 1e-9})(10, 5, 1) is None


# ---------------------------------------------------------------- locked error
def scan(amplitude, channels=(16.6171875,), **kw):
    p = gm.Plant(bands=BANDS, dtc_delay=bowed(amplitude), c_in=C_IN)
    return an.lock_scan(p, channels, lambda n: an.lock_trim(SCANS, n), **kw)


def test_a_straight_dtc_locks_within_a_few_ps():
    out = scan(0.0)
    row = out["rows"][0]
    assert row["codes"] == 128 and row["parked"] and not row["cal_fail"]
    assert out["lock_error_s"] < 8e-12


@pytest.mark.parametrize("amplitude", [40e-12, 80e-12])
def test_a_bow_reads_its_known_error(amplitude):
    """The loop (1 MHz) averages the codes: the error follows the bow about the
    lock point, which the lock-point loop puts at the median error, sin(pi/4) of
    the bow's top; the worst error is at the ends: 0.71 times the bow."""
    out = scan(amplitude)
    assert out["lock_error_s"] == pytest.approx(math.sin(math.pi / 4) * amplitude, rel=0.12)
    assert out["lock_error_s"] == pytest.approx(max(abs(r["worst_s"]) for r in out["rows"]))


def test_the_lms_stops_at_the_ceiling():
    # a full scale that needs trim 240: the LMS rails at 191, flagged
    p = gm.Plant(bands=BANDS, dtc_delay=lambda c, t, r: 1e-9 + c / 127 * (0.2e-9 + 1e-9 * t / 255)
                 if r == 0 else None)
    out = an.calibrate(p, 16.6171875, 185, 0, 64 * 30, trim_max=an.TRIM_CEILING)
    assert out["trim"] == an.TRIM_CEILING and out["cal_fail"]


def test_unparked_trim_fails():
    p = gm.Plant(bands=BANDS, dtc_delay=bowed(0.0))
    with pytest.raises(gm.ModelError):
        an.lock_scan(p, [16.6171875], lambda n: (20, 0), settle=64 * 9)


def test_a_railed_range_switches_once():
    """N 18.4142 starts in range 1, which needs trim 240 (the LMS rails at 191):
    ge_lms takes range 0 at SAFE_TRIM, which reaches the full scale at trim 98."""
    def delay(code, trim, rng, short=(0.2e-9, 1e-9)):
        full = (LOW + SPAN * trim / 255) if rng == 0 else (short[0] + short[1] * trim / 255)
        return 1e-9 + code / 127 * full
    n = 18.4142
    p = gm.Plant(bands=BANDS, dtc_delay=delay)
    start = lambda n: (185, 1)  # noqa: E731
    out = an.lock_scan(p, [n], start, settle=64 * 120)
    row = out["rows"][0]
    assert row["switched"] and row["rng0"] == 1 and row["rng"] == 0 and not row["cal_fail"]
    right = round((127 / 128 / (n * F_REF) - LOW) / SPAN * 255)
    assert abs(row["trim"] - right) <= 2
    # the same locked error as a run started at the right trim of range 0
    direct = an.lock_scan(p, [n], lambda n: (right, 0), settle=64 * 120)
    assert not direct["rows"][0]["switched"]
    assert out["lock_error_s"] == pytest.approx(direct["lock_error_s"], abs=1e-12)
    assert out["lock_error_s"] < 12e-12
    # range 0 too short as well: cal_fail at range 0's ceiling fails the scan
    p = gm.Plant(bands=BANDS, dtc_delay=lambda c, t, r: delay(c, t, r) if r else
                 1e-9 + c / 127 * (0.2e-9 + 1e-9 * t / 255))
    with pytest.raises(gm.ModelError, match="cal_fail"):
        an.lock_scan(p, [n], start, settle=64 * 120)


def test_no_switch_where_the_other_range_is_further_off():
    """N 16.6 starts in range 0; too short there, range 1 (half scale) cannot help:
    cal_fail at range 0's ceiling, no switch, however range 1 is measured."""
    p = gm.Plant(bands=BANDS, dtc_delay=lambda c, t, r: 1e-9 + c / 127 * (
        (0.2e-9 + 1e-9 * t / 255) if r == 0 else (LOW + SPAN * t / 255)))
    out = an.calibrate(p, 16.6171875, 185, 0, 64 * 30)
    assert out["cal_fail"] and out["rng"] == 0 and out["trim"] == an.TRIM_CEILING
    assert not out["switched"]
    with pytest.raises(gm.ModelError, match="cal_fail"):
        an.lock_scan(p, [16.6171875], lambda n: (185, 0))


def test_lock_trim_switches_only_where_it_helps():
    # N 12.5 (1.5875 ns): range 0 tops out at 1.5 ns at the ceiling; range 1 is no help
    short = {0: [(0, 0.9e-9), (255, 1.7e-9)], 1: [(0, 1.2e-9), (255, 2.0e-9)]}
    with pytest.raises(gm.ModelError, match="further off"):
        an.lock_trim(short, 12.5)
    # N 19 (1.0444 ns): range 1 starts at 1.1 ns, too long; range 0 is no help
    long = {0: [(0, 0.5e-9), (255, 1.5e-9)], 1: [(0, 1.1e-9), (255, 1.6e-9)]}
    with pytest.raises(gm.ModelError, match="further off"):
        an.lock_trim(long, 19.0)
    # with the ranges named, each is tried on its own
    assert an.lock_trim(long, 19.0, ranges=(0,))[1] == 0
