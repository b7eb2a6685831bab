# ============================================================================
# test_loop_align.py: the loop bench's sine start from an alignment run
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

VDD = 1.8
LATENCY = 1.27e-9
RISE = loop.RISE
HOLD = 35e-9


def pulses(t, edges, width=2e-9):
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + width)] = VDD
    return v


def alignment_wave(div_edges):
    """A held sine released at HOLD: one reference edge a DTC latency after its crossing."""
    t = np.arange(0.0, HOLD + 4e-9, 1e-12)
    ref = [HOLD + RISE + LATENCY]
    return {"time": t, "v(xpll.ref_dtc)": pulses(t, ref), "v(xpll.div)": pulses(t, div_edges)}


def test_reference_edge_placed_after_the_first_whole_count():
    # the power-up edge comes late enough to be paired, and must not be
    wave = alignment_wave([1.6e-9, 8.83e-9, 29.6e-9])
    start, phase = loop.align_phase(wave, VDD, -200e-12, "check", HOLD, power_up=1)
    assert phase == loop.START_PHASE
    # the reference edge lands 200 ps after the second divider edge, not the power-up one
    assert start + RISE + LATENCY == pytest.approx(8.83e-9 + 200e-12, abs=3e-12)


def test_lead_sign_puts_the_reference_edge_first():
    wave = alignment_wave([30.6e-9])
    start, _ = loop.align_phase(wave, VDD, 300e-12, "settle", HOLD)
    assert start + RISE + LATENCY == pytest.approx(30.6e-9 - 300e-12, abs=3e-12)


def test_no_divider_edge_after_the_power_up_one_fails():
    with pytest.raises(loop.SimError):
        loop.align_phase(alignment_wave([0.757e-9]), VDD, -200e-12, "check", HOLD,
                         power_up=1)


def test_pfd_start_states():
    assert "v(xpll.xpfd.yu)=0" in loop.pfd_start("up")
    assert "v(xpll.xpfd.yu)={vdd}" in loop.pfd_start("idle")
    assert "v(xpll.xpfd.yd)={vdd}" in loop.pfd_start("up")
    for state in ("idle", "up"):
        text = loop.pfd_start(state)
        assert "v(xpll.xpfd.xfu.x)={vdd}" in text and "v(xpll.xpfd.xfd.x)={vdd}" in text
        assert "a_1283_21#" not in text
    with pytest.raises(loop.SimError):
        loop.pfd_start("down")


# ---------------------------------------------------------------- plan and stimulus
def test_plan_channel_and_amplitude_ranges():
    plan = loop.Plan()
    assert plan.n_final == pytest.approx(19.8) and plan.n_start == pytest.approx(19.6)
    low = loop.Plan(600e6, 0.3)
    # 600 MHz steps from above: N 11.8 is outside the accumulator's range
    assert low.n_final == pytest.approx(12.0) and low.n_start == pytest.approx(12.2)
    # the hold covers 36 output periods at the channel
    assert low.hold > 36 / 600e6 > loop.Plan(1000e6).hold
    for channel, amplitude in ((599e6, 0.4), (1001e6, 0.4), (990e6, 0.29), (990e6, 0.51)):
        with pytest.raises(loop.SimError):
            loop.Plan(channel, amplitude)


def test_displacements_late_then_early_in_the_trough():
    shifts = loop.displacements(100e-9)
    assert [s for _, s in shifts] == [loop.DISPLACE, -loop.DISPLACE]
    assert loop.DISPLACE > 0
    # each ramp (6 ns) ends before its edge's rising crossing and after the one before
    for (when, _), edge in zip(shifts, loop.DISPLACE_EDGES):
        crossing = 100e-9 + edge / loop.F_REF
        assert crossing - 20e-9 + 10e-9 < when and when + 6e-9 < crossing - 2e-9


def test_crystal_shift_source():
    text = loop.crystal(0.4, (30e-9, -2.0), [(50e-9, 300e-12), (150e-9, -300e-12)])
    assert "PWL(0 0 5e-08 0 5.6e-08 0.3 1.5e-07 0.3 1.56e-07 -0.3)" in text
    assert "Rxo xo xin 500" in text and "0.4 * sin(" in text


def test_model_inputs_stripped_only_for_models():
    pll = (loop.ROOT / "ip" / "ge_pll.spice").read_text()
    assert loop.strip_model_inputs(pll, ()) == pll
    text = loop.strip_model_inputs(pll, ("vco", "div", "dcm"))
    assert "Xb_band3 " not in text and "Xb_mod0 " not in text and "Xb_cclk " not in text
    assert "Xb_th6 " in text and "Xb_trim0 " in text and "Cw_mod0 " not in text
    with pytest.raises(loop.SimError):
        loop.strip_model_inputs(pll.replace("Xb_sel5", "Xq_sel5"), ("dcm",))


def test_dtc_start_latches():
    text = loop.dtc_start(64, 123, 1)
    # code 64: th3..th0 set, th4..th6 and every bin clear
    for i in range(4):
        assert f"v(xpll.xdtc.thq{i})={{vdd}}" in text and f"v(xpll.xdtc.thn{i})=0" in text
    for i in range(4, 7):
        assert f"v(xpll.xdtc.thq{i})=0" in text
    assert "v(xpll.xdtc.binq0)=0" in text
    # trim 123 = 0111 1011
    assert "v(xpll.xdtc.trq7)=0" in text and "v(xpll.xdtc.trq6)={vdd}" in text
    assert "v(xpll.xdtc.trq2)=0" in text and "v(xpll.xdtc.trq0)={vdd}" in text
    assert "v(xpll.xdtc.rngq)={vdd}" in text and "v(xpll.xdtc.rngn)=0" in text
    with pytest.raises(loop.SimError):
        loop.dtc_start(128, 0, 0)


def test_tuning_points_merged_in_order():
    v, f = loop.with_points([0.45, 0.85, 1.25], [800e6, 920e6, 1050e6],
                            [(1.02, 978e6), (1.05, 989e6)])
    assert v == [0.45, 0.85, 1.02, 1.05, 1.25]
    assert f == [800e6, 920e6, 978e6, 989e6, 1050e6]
    # a point from DC above the staircase's 1.25 V end replaces it
    v, f = loop.with_points([0.45, 0.85, 1.25], [800e6, 920e6, 1050e6], [(1.0, 1060e6)])
    assert v == [0.45, 0.85, 1.0] and f == [800e6, 920e6, 1060e6]
    # and one below a lower point replaces that one, whichever side it lies
    v, f = loop.with_points([0.45, 0.85, 1.25], [800e6, 920e6, 1050e6], [(0.9, 915e6)])
    assert v == [0.45, 0.9, 1.25] and f == [800e6, 915e6, 1050e6]
    # a contradiction of more than 5 % is a measuring fault
    with pytest.raises(loop.SimError):
        loop.with_points([0.45, 0.85, 1.25], [800e6, 920e6, 1050e6], [(1.0, 1110e6)])
    # a later measurement within 5 mV replaces the earlier one
    v, f = loop.with_points([0.45, 0.85, 1.25], [800e6, 920e6, 1050e6],
                            [(1.0459, 989.9e6), (1.0463, 990.0e6)])
    assert v == [0.45, 0.85, 1.0463, 1.25] and f[2] == 990.0e6


def test_kvco_counted_as_ge_band_counts():
    # 7.8125 MHz/V a count: 980 and 1100 MHz count 313 and 352 (floor of f / 3.125 MHz)
    count, kvco = loop.kvco_counted(980e6, 1100e6)
    assert count == 352 - 313 and kvco == pytest.approx(39 * 7.8125e6)
    # a slope twice as steep counts twice as many
    count2, _ = loop.kvco_counted(980e6, 1220e6)
    assert count2 == 390 - 313
    # a falling band counts negative, which the bench refuses
    assert loop.kvco_counted(1100e6, 980e6)[0] < 0


def test_pump_off_moves_only_the_steering_switches():
    cell = ("\n".join([".subckt ge_cp VDD VSS up upb dn dnb ib vdum vctrl",
                       "XMsu vctrl upb p p sky130_fd_pr__pfet_01v8 w=3 l=0.15",
                       "XMsd vctrl dn n VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15",
                       "Xa2 VDD VSS vctrl vdum vdum a2tn a2tp ge_cp_ota",
                       ".ends ge_cp"]))
    text = loop.pump_off_cells(cell)
    assert "XMsu nopump upb" in text and "XMsd nopump dn" in text
    assert "Xa2 VDD VSS vctrl vdum" in text and text.rstrip().endswith(".ends ge_cp")
    with pytest.raises(loop.SimError):
        loop.pump_off_cells(cell.replace("XMsd vctrl", "XMsd other"))


def test_oscillator_shell_carries_the_control_path():
    shell = loop.vco_shell({"ring_load": 1834.2})
    assert "XCTRL VDD VSS vctrl ib vring ge_vco_ctrl" in shell
    assert "Rring vring VSS 1834.2" in shell
    assert "Cgate" not in shell and "Rib" not in shell


def test_model_plant_adds_the_vctrl_load_to_c2():
    settings = {"band": 1, "curve_v": [0.45, 0.85, 1.25], "curve_f": [900e6, 1000e6, 1100e6],
                "filter": {"r1": 33.4e3, "c1": 17.7e-12, "c2": 1.38e-12},
                "vctrl_cap": 0.38e-12, "ib_cp": 7.5e-6}
    plant = loop.model_plant(settings, loop.Plan())
    assert plant.c2 == pytest.approx(1.76e-12) and plant.c1 == pytest.approx(17.7e-12)
    assert plant.r1 == pytest.approx(33.4e3)
    # the pump's currents are the table's units of the corner's ib_cp, not tt's
    assert plant.icp_amps[0] == pytest.approx(7.5e-6)
    assert plant.icp_amps[-1] == pytest.approx(27 * 7.5e-7)
    # the settings' own filter is left as measured
    assert settings["filter"]["c2"] == 1.38e-12
