# ============================================================================
# test_pump_zero.py: the pump's zero, ofs step and sign threshold for the model
# ============================================================================
import numpy as np
import pytest

from ge import pump_zero
from ge.measure import MeasureError
from ge.spe_measure import icp_current
from model import icp_table
from model.ge_model import Plant, icp_code_for

SPE = pump_zero.spe()
VDD = 1.8
IB = 9.7e-6


def plant():
    """Three bands 100 MHz apart at 0.85 V, 250 MHz/V."""
    v = np.array([0.45, 0.85, 1.25])
    bands = {b: (v, np.array([f - 100e6, f, f + 100e6]))
             for b, f in ((3, 1000e6), (4, 900e6), (5, 800e6))}
    return Plant(bands=bands, vpre=(0.65, 0.85, 1.05))


def test_operating_point_is_the_logics():
    p = plant()
    # 880 MHz: band 4 at 0.77 V (band 5 at 1.17 V, band 3 does not reach it)
    code, vctrl = pump_zero.operating_point(p, 17.6)
    assert vctrl == pytest.approx(0.77)
    assert code == icp_code_for(17.6, 250e6)
    assert 0 <= code <= 7


def test_points_are_rounded_unique_and_widened():
    p = plant()
    pts = pump_zero.points_for(p, [17.6, 17.6, 17.61], neighbours=())
    code = icp_code_for(17.6, 250e6)
    # 880 and 880.5 MHz: 0.770 and 0.772 V, both 0.77 on the 10 mV grid
    assert pts == [(code, 0.77)]
    wide = pump_zero.points_for(p, [17.6], neighbours=(17.6,))
    # band 4 at 0.77 V and band 5 at 1.17 V both reach 880 MHz
    assert wide == sorted((c, v) for c in (code - 1, code, code + 1) if 0 <= c <= 7
                          for v in (0.77, 1.17))


def test_ofs_steps_known_answer():
    # 30 nA of bleed at ofs = +32 into a 10 uA slope over 20 ns: the zero moves by
    # -30e-9 x 20e-9 / 10e-6 = -60 ps, -1.875 ps a code
    steps = pump_zero.ofs_steps({0: 30e-9, 7: 60e-9}, {0: 10e-6, 7: 27e-6}, 20e-9)
    assert steps[0] == pytest.approx(-1.875e-12)
    assert steps[7] == pytest.approx(-60e-9 * 20e-9 / 27e-6 / 32)
    # a sinking bleed moves it the other way
    assert pump_zero.ofs_steps({0: -30e-9}, {0: 10e-6}, 20e-9)[0] > 0
    with pytest.raises(MeasureError):
        pump_zero.ofs_steps({}, {0: 10e-6}, 20e-9)
    with pytest.raises(MeasureError):
        pump_zero.ofs_steps({0: 30e-9}, {0: -10e-6}, 20e-9)
    with pytest.raises(MeasureError):
        pump_zero.ofs_steps({0: 0.0}, {0: 10e-6}, 20e-9)


def charge_wave(zero, slope, offsets=(-40e-12, 40e-12), swap=False, caps=(17.7e-12, 1.4e-12),
                load=0.6e-12, ib=IB):
    """Waveforms of a charge deck whose pump has the given zero and slope."""
    edges = SPE.edge_times(2)
    t = np.linspace(0.0, SPE.sample_times()[-1] + 0.1e-9, 40001)
    ramp = 30e-12

    def rise(at):
        return np.clip((t - at) / ramp + 0.5, 0, 1) * VDD
    ref = np.maximum(rise(edges[0] + 0.1e-9) - rise(edges[0] + 0.1e-9 + 10e-9), 0) \
        + rise(edges[1] + 0.1e-9)
    div = np.maximum(rise(edges[0] + 0.1e-9 + offsets[0]) - rise(edges[0] + 10.1e-9), 0) \
        + rise(edges[1] + 0.1e-9 + offsets[1])
    sign = -1 if swap else 1
    q = [sign * slope * (o - zero) for o in offsets]
    c1, c2 = caps
    # the charge lands on vctrl (C2 + load) and the inner node (C1) alike: equal steps
    vc = np.full_like(t, 0.85)
    for e, charge in zip(edges, q):
        vc = vc + (t >= e + 1e-9) * charge / (c1 + c2 + load)
    return {"time": t, "v(ref0)": ref, "v(div0)": div, "v(vc0)": vc, "v(xf0.x)": vc.copy(),
            "v(up0)": np.zeros_like(t), "v(dn0)": np.zeros_like(t),
            SPE.IB_PROBE: np.full_like(t, ib)}


def test_zero_reader_known_answer():
    current = icp_current(3, IB)
    zero, slope, offsets = pump_zero.read_zero(charge_wave(-7e-12, current), VDD,
                                               (17.7e-12, 1.4e-12), 0.6e-12, 3)
    assert offsets == pytest.approx([-40e-12, 40e-12], abs=0.05e-12)
    assert zero == pytest.approx(-7e-12, abs=0.05e-12)
    assert slope == pytest.approx(current, rel=1e-3)
    # the zero on the other side, and a slope 20 % above the table's current still read
    zero, _, _ = pump_zero.read_zero(charge_wave(+12e-12, 1.2 * current), VDD,
                                     (17.7e-12, 1.4e-12), 0.6e-12, 3)
    assert zero == pytest.approx(12e-12, abs=0.05e-12)


def test_zero_reader_refuses_a_wrong_pump():
    current = icp_current(3, IB)
    with pytest.raises(MeasureError):          # up and dn swapped: charge falls with offset
        pump_zero.read_zero(charge_wave(-7e-12, current, swap=True), VDD,
                            (17.7e-12, 1.4e-12), 0.6e-12, 3)
    with pytest.raises(MeasureError):          # twice the code's current
        pump_zero.read_zero(charge_wave(-7e-12, 2 * current), VDD,
                            (17.7e-12, 1.4e-12), 0.6e-12, 3)
    w = charge_wave(-7e-12, current)
    w["v(up0)"] = np.full_like(w["time"], VDD)   # up high at the operating point
    with pytest.raises(MeasureError):
        pump_zero.read_zero(w, VDD, (17.7e-12, 1.4e-12), 0.6e-12, 3)


def sign_wave(threshold):
    """v(sign0) of the sign sweep: 1 where the sweep's offset exceeds threshold."""
    reads = np.array(SPE.edge_times(len(SPE.SIGN_OFFSETS), SPE.T0_SIGN, SPE.T_WARM)[1:]) + 18e-9
    t = np.sort(np.concatenate([reads - 1e-9, reads + 1e-9]))
    v = np.zeros_like(t)
    for r, o in zip(reads, SPE.SIGN_OFFSETS):
        v[(t > r - 2e-9) & (t < r + 2e-9)] = VDD if o > threshold else 0.0
    return {"time": t, "v(sign0)": v}


@pytest.mark.parametrize("threshold, expect", [(6e-12, 6e-12), (-13e-12, -14e-12),
                                               (0.5e-12, 2e-12)])
def test_sign_threshold_reader_known_answers(threshold, expect):
    # the 4 ps grid: the midpoint between the last 0 and the first 1
    assert SPE.sign_result(sign_wave(threshold), VDD) == pytest.approx(expect, abs=1e-15)


def test_sign_reader_fails_without_a_change_or_short_run():
    with pytest.raises(MeasureError):
        SPE.sign_result(sign_wave(100e-12), VDD)           # never 1
    w = sign_wave(6e-12)
    cut = w["time"] < w["time"][-1] - 5e-9
    with pytest.raises(MeasureError):
        SPE.sign_result({"time": w["time"][cut], "v(sign0)": w["v(sign0)"][cut]}, VDD)


def test_measure_needs_points(tmp_path):
    with pytest.raises(MeasureError):
        pump_zero.measure(None, [], tmp_path)


def test_icp_units_match_the_model():
    # the spe bench's codes and the model's table are the same pump
    assert tuple(SPE.ICP_UNITS) == icp_table.UNITS
