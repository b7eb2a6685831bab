# ============================================================================
# test_model.py: known answers for the sampled loop model
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import ge_model as gm  # noqa: E402

F_REF = 50e6


def linear_band(f_mid=990e6, kvco=200e6, v_mid=0.85):
    v = np.array([0.45, 0.85, 1.25])
    return v, f_mid + (v - v_mid) * kvco


def plant(**changes):
    t_out = 1 / 990e6
    base = dict(bands={0: linear_band()}, dtc_delay=gm.ideal_dtc(127 / 128 * t_out))
    base.update(changes)
    return gm.Plant(**base)


def run_channel(p, n, cycles, icp=4, ofs=0, code_rule=gm.dtc_code, phase0_s=0.0,
                full_scale=None):
    if full_scale is not None:
        p.dtc_delay = gm.ideal_dtc(full_scale)
    loop = gm.Loop(p, p.vctrl_for(0, n * F_REF), phase0_s)
    acc = gm.Accumulator(n, code_rule=code_rule)
    out = []
    for _ in range(cycles):
        mod, code, _ = acc.step()
        out.append(loop.cycle(gm.Controls(band=0, icp=icp, trim=0, rng=0, ofs=ofs,
                                          code=code, mod=mod)))
    return out


# ---------------------------------------------------------------- icp rule
@pytest.mark.parametrize("n, kvco, code", [
    (19.8, 200e6, 6),          # 22.4 units: 23 is nearer in ratio than 20
    (19.8, 100e6, 7),          # 44.7 units: the table's end
    (19.8, 400e6, 1),          # 11.2 units: 12 is nearer in ratio than 10
    (19.8, 500e6, 0),          # 8.9 units
    (16.2, 308.5e6, 1),        # tt's 810 MHz channel of the sign-off run: 11.9 units
    (19.8, 800e6, 0),          # 5.6 units: the table's end
    (12.0, 50e6, 7),           # 54 units: the table's end
])
def test_icp_code_known_answers(n, kvco, code):
    assert gm.icp_code_for(n, kvco) == code


def test_icp_code_splits_at_the_geometric_mean():
    cut = math.sqrt(12 * 13)
    scale = 226e6
    assert gm.icp_code_for(1.0, scale / (cut * 0.99)) == 1
    assert gm.icp_code_for(1.0, scale / (cut * 1.01)) == 2


def test_icp_target_in_microamps_at_the_tt_bias():
    # 22.4 units of ib_cp / 10 at 9.52 uA: 21.3 uA
    assert gm.icp_target_ua(19.8, 200e6) == pytest.approx(226 * 19.8 / 200 * 0.952, rel=1e-9)


def test_icp_code_rejects_nonsense():
    with pytest.raises(ValueError):
        gm.icp_code_for(19.8, 0.0)


# ---------------------------------------------------------------- filter
def test_filter_charge_settles_on_both_caps():
    f = gm.Filter(33.5e3, 17.7e-12, 1.37e-12, 0.8)
    f.advance(1e-9, 10e-6)                 # 10 fC in 1 ns
    assert f.vctrl - 0.8 > 0.9 * 10e-15 / 1.37e-12 * 0.9
    f.advance(2e-6, 0.0)
    assert f.vctrl == pytest.approx(0.8 + 10e-15 / 19.07e-12, rel=1e-6)


def test_filter_area_matches_samples():
    f = gm.Filter(33.5e3, 17.7e-12, 1.37e-12, 0.8)
    f.set(0.9, 0.7)
    t = np.linspace(0, 20e-9, 20001)
    v = f.at(t, -5e-6)
    assert f.area(20e-9, -5e-6) == pytest.approx(np.trapezoid(v, t), rel=1e-7)


# ---------------------------------------------------------------- plant
def test_plant_rejects_falling_curve_and_missing_band():
    with pytest.raises(gm.ModelError):
        gm.Loop(gm.Plant(bands={0: (np.array([0.45, 1.25]), np.array([9e8, 8e8]))}))
    p = plant()
    with pytest.raises(gm.ModelError):
        p.freq(3, 0.8)
    with pytest.raises(gm.ModelError):
        gm.Loop(gm.Plant())


def test_free_running_divider_counts_the_ring():
    p = plant()
    loop = gm.Loop(p, 0.85)
    edges = []
    for _ in range(100):
        r = loop.cycle(gm.Controls(band=0, icp=4, trim=0, rng=0, ofs=0, code=64, mod=20,
                                   hold=True, psel=2))
        edges += r.div_edges
        assert r.vctrl == pytest.approx(1.05)
    rate = (len(edges) - 1) / (edges[-1] - edges[0])
    assert rate == pytest.approx(p.freq(0, 1.05) / 20, rel=1e-6)


# ---------------------------------------------------------------- lock
def test_locked_loop_stays_locked():
    # 19.75: every residue is a whole number of DTC steps, so no quantisation
    out = run_channel(plant(), 19.75, 200, full_scale=127 / 128 / (19.75 * F_REF))
    err = np.array([r.error_s for r in out])
    assert np.max(np.abs(err)) < 1e-12


def test_locked_fractional_channel_within_one_dtc_step():
    out = run_channel(plant(), 19.8, 200)
    err = np.array([r.error_s for r in out])
    assert np.ptp(err[20:]) < 1 / 990e6 / 128 + 1e-12


@pytest.mark.parametrize("offset, ofs, step, want", [
    (20e-12, 0, 2e-12, -20e-12),
    (-20e-12, 0, 2e-12, 20e-12),
    (0.0, 5, 2e-12, -10e-12),
    (10e-12, -5, 2e-12, 0.0),
])
def test_lock_point_follows_pump_offset_and_ofs(offset, ofs, step, want):
    p = plant(pump_offset_s=offset, ofs_step_s=step)
    out = run_channel(p, 19.75, 400, ofs=ofs, full_scale=127 / 128 / (19.75 * F_REF))
    assert np.mean([r.error_s for r in out[-50:]]) == pytest.approx(want, abs=0.3e-12)


def test_sign_is_one_when_the_reference_leads():
    p = plant(pump_offset_s=20e-12)          # locks with the reference 20 ps ahead
    out = run_channel(p, 19.75, 300, full_scale=127 / 128 / (19.75 * F_REF))
    assert all(r.sign == 1 for r in out[-50:])
    p = plant(pump_offset_s=-20e-12)
    out = run_channel(p, 19.75, 300, full_scale=127 / 128 / (19.75 * F_REF))
    assert all(r.sign == 0 for r in out[-50:])
    p = plant(pump_offset_s=20e-12, sign_offset_s=30e-12)
    out = run_channel(p, 19.75, 300, full_scale=127 / 128 / (19.75 * F_REF))
    assert all(r.sign == 0 for r in out[-50:])


def test_no_reference_edge_gives_no_charge():
    p = plant(dtc_delay=lambda code, trim, rng: None)
    loop = gm.Loop(p, 0.8)
    for _ in range(10):
        r = loop.cycle(gm.Controls(band=0, icp=7, trim=0, rng=0, ofs=0, code=64, mod=20))
        assert not r.ref_edge
    # every cycle's divider edge turns the pump down, with no reference to end it
    assert r.vctrl < 0.8


def test_power_down_stops_both_clocks():
    loop = gm.Loop(plant(), 0.8)
    r = loop.cycle(gm.Controls(band=0, icp=4, trim=0, rng=0, ofs=0, code=64, mod=20, pd=True))
    assert not r.ref_edge and r.div_edges == () and r.vctrl == pytest.approx(0.8)


# ---------------------------------------------------------------- the pump's range
def test_ring_frequency_clamped_to_the_pump_range():
    # vctrl held 0.15 V above v_high with no pump current: the ring runs at f(v_high)
    p = plant(icp_amps=(0.0,) * 8)
    loop = gm.Loop(p, 1.40)
    edges = []
    for _ in range(60):
        r = loop.cycle(gm.Controls(band=0, icp=4, trim=0, rng=0, ofs=0, code=64, mod=20))
        edges += r.div_edges
        assert r.f_out == pytest.approx(float(p.freq(0, p.v_high)), rel=1e-12)
    assert r.vctrl == pytest.approx(1.40)
    rate = (len(edges) - 1) / (edges[-1] - edges[0])
    assert rate == pytest.approx(float(p.freq(0, p.v_high)) / 20, rel=1e-6)
    # and below v_low at f(v_low)
    loop = gm.Loop(p, 0.30)
    r = loop.cycle(gm.Controls(band=0, icp=4, trim=0, rng=0, ofs=0, code=64, mod=20))
    assert r.f_out == pytest.approx(float(p.freq(0, p.v_low)), rel=1e-12)


def run_at_the_top(n, top, cycles=3000):
    """The loop from 1.24 V on a band whose top (f at v_high) is `top` x the channel."""
    v = np.array([0.45, 0.85, 1.25])
    f_top = top * n * F_REF
    p = plant(bands={0: (v, f_top + (v - 1.25) * 200e6)})
    loop = gm.Loop(p, 1.24)
    acc = gm.Accumulator(n)
    out = []
    for _ in range(cycles):
        mod, code, _ = acc.step()
        out.append(loop.cycle(gm.Controls(band=0, icp=4, trim=0, rng=0, ofs=0, code=code,
                                          mod=mod)))
    return f_top, out


@pytest.mark.parametrize("n", [20.0, 19.8])
def test_no_lock_beyond_the_pump_range(n):
    # the band's top 0.5 % over the channel: lock, one divider edge a cycle
    f_top, out = run_at_the_top(n, 1.005)
    assert sum(len(r.div_edges) for r in out) == 3000
    assert max(abs(r.error_s) for r in out[-1000:]) < 0.01e-9
    # 0.5 % under: the ring stays at its top however far the filter's voltage runs
    f_top, out = run_at_the_top(n, 0.995)
    assert max(r.vctrl for r in out) > 1.26
    assert all(r.f_out <= f_top * (1 + 1e-12) for r in out)
    assert out[-1].f_out == pytest.approx(f_top, rel=1e-12)
    errors = np.array([r.error_s for r in out[-1000:]])
    edges = sum(len(r.div_edges) for r in out)
    if n == 20.0:
        # the integer channel's divider slips one edge in 200 cycles: 3000 x 0.995
        assert edges == 2985
    else:
        # the fractional channel's divider parks its edges where the modulus word
        # changes and reads the lower modulus more often: every edge is there, the
        # reference 4 ns ahead on average (ge_lock's one-sided signs)
        assert abs(edges - 3000) <= 1
        assert np.mean(errors) < -3e-9
    assert np.ptp(errors) > 15e-9


# ---------------------------------------------------------------- frequency step
def test_frequency_step_settles_within_100_ppm_in_4_us():
    p = plant()
    r = gm.frequency_step(p, 0, 4, 19.6, 19.8, 75, 200, phase0_s=300e-12,
                          dtc={"trim": 0, "rng": 0})
    assert r["f_out"][70] == pytest.approx(19.6 * F_REF, rel=2e-3)
    tail = r["f_out"][-20:]
    assert np.max(np.abs(tail / (19.8 * F_REF) - 1)) < 100e-6
    excursion = np.mean(r["vctrl_avg"][-20:]) - np.mean(r["vctrl_avg"][55:75])
    assert excursion == pytest.approx(0.2 * F_REF / 200e6, rel=0.02)


# ---------------------------------------------------------------- loop gain
def test_bandwidth_and_margin_match_the_design_equations():
    d = gm.design_values()
    p = plant()
    for sampled in (False, True):
        fc, pm = gm.bandwidth_pm(p, 19.8, 20e-6, 200e6, sampled)
        assert fc == pytest.approx(d["fc"], rel=0.1)
        assert pm == pytest.approx(d["pm_deg"], rel=0.1)
    assert d["r1"] == pytest.approx(33.5e3, rel=0.01)
    assert d["c1"] == pytest.approx(17.7e-12, rel=0.01)
    assert d["c2"] == pytest.approx(1.37e-12, rel=0.01)


def test_doubled_pump_current_doubles_the_bandwidth():
    p = plant()
    fc1, _ = gm.bandwidth_pm(p, 19.8, 20e-6, 200e6)
    fc2, _ = gm.bandwidth_pm(p, 19.8, 40e-6, 200e6)
    assert 1.6 < fc2 / fc1 < 2.2


def test_sampled_gain_tends_to_the_continuous_one():
    p = plant(f_ref=5e9)
    fs, ps = gm.bandwidth_pm(p, 19.8, 20e-6, 200e6, True)
    fc, pc = gm.bandwidth_pm(p, 19.8, 20e-6, 200e6, False)
    assert fs == pytest.approx(fc, rel=1e-3) and ps == pytest.approx(pc, abs=0.1)


# ---------------------------------------------------------------- DTC polarity
@pytest.mark.parametrize("n", [19.3, 19.8])
def test_reversed_dtc_code_leaves_a_two_period_sawtooth(n):
    t_out = 1 / (n * F_REF)
    good = run_channel(plant(), n, 200, full_scale=127 / 128 * t_out)
    err = np.array([r.error_s for r in good[50:]])
    assert np.ptp(err) < t_out / 128 + 1e-12

    def reversed_code(residue):
        return residue >> (gm.FRAC_BITS - 7)
    bad = run_channel(plant(), n, 200, code_rule=reversed_code, full_scale=127 / 128 * t_out)
    err = np.array([r.error_s for r in bad[50:]])
    # 2 r T_out over the residues that the channel visits (0 to 0.8 at 19.8)
    residues = (np.arange(1, 50) * (n - math.floor(n))) % 1.0
    assert np.ptp(err) == pytest.approx(2 * t_out * np.ptp(residues), rel=0.1)
    assert np.ptp(err) > 1.5 * t_out


# ---------------------------------------------------------------- accumulator
def test_accumulator_pipeline_pairs_modulus_and_code():
    acc = gm.Accumulator(19.8)
    got = [acc.step() for _ in range(12)]
    frac = gm.fcw(19.8)[1]
    residue = 0
    want = []
    for _ in range(12):
        total = residue + frac
        residue = total % (1 << 24)
        want.append((19 + (total >> 24), 127 - (residue >> 17), residue))
    assert got == want
    assert sum(m for m, _, _ in got[:10]) == 198


def test_measured_dtc_never_extrapolates():
    codes = np.arange(128)
    delays = 1e-9 + codes * 8e-12 + 3e-12 * np.sin(codes / 20)
    d = gm.measured_dtc(codes, delays, 100, 0, scales=[(90, 0.9e-9), (110, 1.1e-9)])
    assert d(5, 100, 0) == pytest.approx(delays[5])
    assert d(127, 110, 0) - d(0, 110, 0) == pytest.approx(
        (delays[127] - delays[0]) * 1.1 / 1.0, rel=1e-9)
    assert d(5, 120, 0) is None and d(5, 100, 1) is None
    with pytest.raises(gm.ModelError):
        gm.measured_dtc(codes[:-1], delays[:-1], 100, 0)


@pytest.mark.parametrize("f_mod", [0.5e6, 2e6])
def test_time_domain_loop_follows_the_sampled_gain(f_mod):
    # a reference phase wobble of 3 ps: the PFD error is the wobble times 1 / (1 + L)
    n = 19.75
    base = gm.ideal_dtc(127 / 128 / (n * F_REF))
    count = [0]

    def wobbled(code, trim, rng):
        count[0] += 1
        return base(code, trim, rng) + 3e-12 * math.sin(2 * math.pi * f_mod * (count[0] - 1) / F_REF)
    p = plant(dtc_delay=wobbled)
    out = run_channel(p, n, 1000)
    k = np.arange(600, 1000)
    err = np.array([r.error_s for r in out[600:]])
    got = 2 * np.mean(err * np.exp(-2j * math.pi * f_mod * k / F_REF)) / (-3e-12j)
    want = 1 / (1 + gm.open_loop_gain(p, n, p.icp_amps[4], 200e6, f_mod))
    assert abs(got) == pytest.approx(abs(want), rel=0.01)
    assert np.angle(got) == pytest.approx(np.angle(want), abs=0.02)

