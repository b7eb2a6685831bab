# ============================================================================
# test_spe_measure.py: known answers for the spe bench's measurements
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ge.measure import MeasureError  # noqa: E402
from ge.spe_measure import (ICP_UNITS, bleed_zero, centre_code, cycle_charges, filter_charges,  # noqa: E402
                            icp_current, sign_threshold, worst_abs, worst_follow_error,
                            zero_charge_offset)


def pump_wave(widths, current, period=20e-9, leak=0.0):
    """Square pulses of current (width w, signed) at the start of each period, plus leakage."""
    t = np.linspace(0, period * len(widths), 200001)
    i = np.full_like(t, leak)
    for k, w in enumerate(widths):
        on = (t >= k * period + 1e-9) & (t < k * period + 1e-9 + abs(w))
        i[on] += np.sign(w) * current
    return t, i


def test_cycle_charges_known_pulses():
    t, i = pump_wave([100e-12, -50e-12, 0.0], 20e-6)
    q = cycle_charges(t, i, [0.0, 20e-9, 40e-9], 20e-9)
    assert q == pytest.approx([2e-15, -1e-15, 0.0], abs=0.02e-15)


def test_cycle_charges_counts_leakage():
    t, i = pump_wave([0.0, 0.0], 10e-6, leak=-10e-9)
    q = cycle_charges(t, i, [0.0], 20e-9)
    assert q[0] == pytest.approx(-0.2e-15, rel=1e-3)


def test_cycle_charges_rejects_window_outside_and_garbled():
    t, i = pump_wave([0.0], 10e-6)
    with pytest.raises(MeasureError):
        cycle_charges(t, i, [10e-9], 20e-9)
    with pytest.raises(MeasureError):
        cycle_charges(t, i, [], 20e-9)
    bad = i.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        cycle_charges(t, bad, [0.0], 20e-9)
    with pytest.raises(MeasureError):
        cycle_charges(t[:-1], i, [0.0], 20e-9)


def test_zero_charge_offset_known_line():
    icp = 20e-6
    offsets = np.array([-40e-12, 40e-12, -20e-12, 20e-12])
    # zero at +12 ps: q = icp (x - 12 ps)
    z, slope = zero_charge_offset(offsets, icp * (offsets - 12e-12), current=icp)
    assert z == pytest.approx(12e-12, abs=1e-15)
    assert slope == pytest.approx(icp, rel=1e-9)
    z, _ = zero_charge_offset(offsets, icp * (offsets + 7e-12), current=icp)
    assert z == pytest.approx(-7e-12, abs=1e-15)


def test_zero_charge_offset_catches_swapped_sign_and_wrong_current():
    icp = 20e-6
    offsets = np.array([-40e-12, 40e-12])
    with pytest.raises(MeasureError):
        zero_charge_offset(offsets, -icp * offsets, current=icp)
    with pytest.raises(MeasureError):
        zero_charge_offset(offsets, 2.0 * icp * offsets, current=icp)  # a factor of 2
    with pytest.raises(MeasureError):
        zero_charge_offset(offsets[:1], icp * offsets[:1])
    with pytest.raises(MeasureError):
        zero_charge_offset([1e-12, 1e-12], [1e-16, 2e-16])


def test_sign_threshold_known_step_and_noise():
    x = np.arange(-10, 11) * 1e-12
    s = (x > 3.5e-12).astype(int)
    assert sign_threshold(x, s) == pytest.approx(3.5e-12, abs=1e-15)
    s[2] = 1  # one stray decision far below does not move it
    assert sign_threshold(x, s) == pytest.approx(3.5e-12, abs=1e-15)
    # unsorted input gives the same answer
    order = np.random.default_rng(1).permutation(x.size)
    assert sign_threshold(x[order], s[order]) == pytest.approx(3.5e-12, abs=1e-15)


def test_sign_threshold_fails_without_change_or_with_garbage():
    x = np.arange(5) * 1e-12
    with pytest.raises(MeasureError):
        sign_threshold(x, np.ones(5, dtype=int))
    with pytest.raises(MeasureError):
        sign_threshold(x, np.array([0, 1, 2, 1, 1]))
    with pytest.raises(MeasureError):
        sign_threshold(x[:3], np.array([0, 1]))


def test_worst_abs_both_orders():
    assert worst_abs([-30e-12, 12e-12]) == pytest.approx(30e-12)
    assert worst_abs([12e-12, -30e-12]) == pytest.approx(30e-12)
    assert worst_abs([5.0, -2.0]) == pytest.approx(5.0)
    with pytest.raises(MeasureError):
        worst_abs([])
    with pytest.raises(MeasureError):
        worst_abs([1.0, np.nan])


def test_centre_code_known_answer_and_sign():
    # ofs = +32 moves the zero from +10 ps to -54 ps: -2 ps a step
    code, step = centre_code(10e-12, -54e-12, 32, 0.0)
    assert step == pytest.approx(-2e-12)
    assert code == 5
    code, _ = centre_code(-10e-12, -74e-12, 32, 0.0)
    assert code == -5
    assert centre_code(0.0, -64e-12, 32, -1e-9)[0] == 63  # clipped at the rail
    with pytest.raises(MeasureError):
        centre_code(0.0, 0.0, 32, 0.0)
    with pytest.raises(MeasureError):
        centre_code(0.0, np.nan, 32, 0.0)


def pump_charge(offset, i_up, i_dn, both_on=170e-12):
    """Charge into vctrl of a pump whose up lasts both_on + offset (if positive), dn both_on - offset."""
    up = both_on + max(offset, 0.0)
    dn = both_on + max(-offset, 0.0)
    return i_up * up - i_dn * dn


def test_slope_check_catches_a_weak_pump():
    icp = 40e-6
    offsets = [-40e-12, 40e-12]
    weak = [pump_charge(x, 0.58 * icp, 0.58 * icp) for x in offsets]
    with pytest.raises(MeasureError):
        zero_charge_offset(offsets, weak, current=icp)
    full = [pump_charge(x, icp, icp) for x in offsets]
    z, slope = zero_charge_offset(offsets, full, current=icp)
    assert z == pytest.approx(0.0, abs=1e-15)
    assert slope == pytest.approx(icp, rel=1e-9)
    # 25% either way is the edge: 74% fails, 76% passes; 126% fails, 124% passes
    with pytest.raises(MeasureError):
        zero_charge_offset(offsets, [0.74 * q for q in full], current=icp)
    zero_charge_offset(offsets, [0.76 * q for q in full], current=icp)
    with pytest.raises(MeasureError):
        zero_charge_offset(offsets, [1.26 * q for q in full], current=icp)
    zero_charge_offset(offsets, [1.24 * q for q in full], current=icp)


def test_unequal_up_and_down_in_both_orders():
    icp = 20e-6
    offsets = [-40e-12, 40e-12]
    # up 2% strong: the zero moves left by both_on x 2% / (mean share), dn 2% strong: right
    q_up = [pump_charge(x, 1.02 * icp, icp) for x in offsets]
    q_dn = [pump_charge(x, icp, 1.02 * icp) for x in offsets]
    z_up, s_up = zero_charge_offset(offsets, q_up, current=icp)
    z_dn, s_dn = zero_charge_offset(offsets, q_dn, current=icp)
    assert z_up < 0 < z_dn
    # exact line through the two points: q(+40) = 1.02 i (210 ps) - i 170 ps, q(-40) = 1.02 i 170 - i 210
    assert z_up == pytest.approx(-3.4e-12 / 1.01, rel=1e-6)
    assert z_dn == pytest.approx(3.4e-12 / 1.01, rel=1e-6)
    assert s_up == pytest.approx(1.01 * icp, rel=1e-9)
    assert s_dn == pytest.approx(1.01 * icp, rel=1e-9)
    # a weak pump with unequal sides (58% and 62%, either way round) fails,
    # in either order of the offsets
    for i_up, i_dn in ((0.58 * icp, 0.62 * icp), (0.62 * icp, 0.58 * icp)):
        q_weak = [pump_charge(x, i_up, i_dn) for x in offsets]
        with pytest.raises(MeasureError):
            zero_charge_offset(offsets, q_weak, current=icp)
        with pytest.raises(MeasureError):
            zero_charge_offset(offsets[::-1], q_weak[::-1], current=icp)


def test_icp_table_and_scaling():
    # the one table (model/icp_table.py): units of ib / 10, steps of 1.2 at most
    assert ICP_UNITS == (10, 12, 13, 15, 17, 20, 23, 27)
    assert all(b / a <= 1.2 for a, b in zip(ICP_UNITS, ICP_UNITS[1:]))
    assert icp_current(0) == pytest.approx(10e-6)
    assert icp_current(7) == pytest.approx(27e-6)
    assert icp_current(3, ib=11e-6) == pytest.approx(16.5e-6)
    assert icp_current(7, ib=7.55e-6) == pytest.approx(20.385e-6)
    with pytest.raises(MeasureError):
        icp_current(8)
    with pytest.raises(MeasureError):
        icp_current(-1)
    with pytest.raises(MeasureError):
        icp_current(2, ib=0.0)


def filter_wave(q_steps, c1=17.7e-12, c2=1.37e-12, r1=33.5e3, v0=0.85):
    """Node voltages of the R1 C1 || C2 filter after charge steps into C2 at 1, 21, 41 ns."""
    t = np.linspace(0, 60e-9, 60001)
    dt = t[1] - t[0]
    vc, vx = np.empty_like(t), np.empty_like(t)
    a, b = v0, v0
    k_steps = {int(round((1e-9 + 20e-9 * k) / dt)): q for k, q in enumerate(q_steps)}
    for n in range(t.size):
        if n in k_steps:
            a += k_steps[n] / c2
        i = (a - b) / r1
        a -= i * dt / c2
        b += i * dt / c1
        vc[n], vx[n] = a, b
    return t, vc, vx


def test_filter_charges_known_steps():
    c1, c2 = 17.7e-12, 1.37e-12
    t, vc, vx = filter_wave([1e-15, -2e-15, 0.5e-15], c1, c2)
    q = filter_charges(t, vc, vx, [0.0, 20e-9, 40e-9, 59e-9], c2, c1)
    assert q == pytest.approx([1e-15, -2e-15, 0.5e-15], abs=0.002e-15)
    # swapping the two nodes (or the two capacitors) gives a wrong answer by far
    q_bad = filter_charges(t, vx, vc, [0.0, 20e-9, 40e-9, 59e-9], c2, c1)
    assert abs(q_bad[0] - 1e-15) > 0.5e-15


def test_filter_charges_rejects_garbage():
    t, vc, vx = filter_wave([1e-15])
    with pytest.raises(MeasureError):
        filter_charges(t, vc, vx, [0.0], 1e-12, 1e-12)
    with pytest.raises(MeasureError):
        filter_charges(t, vc, vx, [20e-9, 10e-9], 1e-12, 1e-12)
    with pytest.raises(MeasureError):
        filter_charges(t, vc, vx, [0.0, 70e-9], 1e-12, 1e-12)
    with pytest.raises(MeasureError):
        filter_charges(t, vc, vx, [0.0, 20e-9], 0.0, 1e-12)
    bad = vc.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        filter_charges(t, bad, vx, [0.0, 20e-9], 1e-12, 1e-12)


def test_worst_follow_error_known_answer_both_signs():
    t = np.linspace(0, 40e-9, 4001)
    vb = np.full_like(t, 0.85)
    va = vb.copy()
    va[(t > 5e-9) & (t < 6e-9)] += 0.030
    va[(t > 25e-9) & (t < 26e-9)] -= 0.045
    assert worst_follow_error(t, va, vb, [(0, 20e-9), (20e-9, 40e-9)]) == pytest.approx(0.045)
    assert worst_follow_error(t, va, vb, [(20e-9, 40e-9), (0, 20e-9)]) == pytest.approx(0.045)
    assert worst_follow_error(t, va, vb, [(0, 20e-9)]) == pytest.approx(0.030)
    with pytest.raises(MeasureError):
        worst_follow_error(t, va, vb, [])
    with pytest.raises(MeasureError):
        worst_follow_error(t, va, vb, [(30e-9, 50e-9)])


# ----------------------------------------------------------------------------
# bleed_zero: the zero moved by a DC bleed
# ----------------------------------------------------------------------------
def test_a_sourcing_bleed_moves_the_zero_towards_div_leading():
    # 32 nA for 20 ns against 10 uA: 64 ps
    assert bleed_zero(5e-12, 32e-9, 10e-6, 20e-9) == pytest.approx(-59e-12)
    assert bleed_zero(5e-12, -32e-9, 10e-6, 20e-9) == pytest.approx(69e-12)
    assert bleed_zero(5e-12, 0.0, 10e-6, 20e-9) == pytest.approx(5e-12)


def test_bleed_zero_gives_the_centre_codes_step():
    z32 = bleed_zero(0.0, 32e-9, 10e-6, 20e-9)
    code, step = centre_code(0.0, z32, 32, -10e-12)
    assert step == pytest.approx(-2e-12)
    assert code == 5


def test_bleed_zero_fails_on_a_falling_slope_or_garbled_input():
    with pytest.raises(MeasureError):
        bleed_zero(0.0, 32e-9, -10e-6, 20e-9)
    with pytest.raises(MeasureError):
        bleed_zero(0.0, float("nan"), 10e-6, 20e-9)
    with pytest.raises(MeasureError):
        bleed_zero(0.0, 32e-9, 10e-6, 0.0)
