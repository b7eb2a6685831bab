# ============================================================================
# test_jitter.py: known answers for the ISF, noise and jitter estimate
# ============================================================================
import dataclasses
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ge import jitter  # noqa: E402
from model import analysis  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQ = 800e6
PERIOD = 1 / FREQ


# ----------------------------------------------------------------------------
# ISF from crossings
# ----------------------------------------------------------------------------
def known_isf(phase):
    return 4e12 * np.cos(2 * np.pi * phase) + 1.5e12


def ring_pair(kicks, stop, step=2e-12):
    """Differential sine pair whose phase steps by h(phase) q at each kick (advanced > 0)."""
    t = np.arange(0.0, stop, step)
    phase = np.zeros_like(t)
    for at, shift in kicks:
        phase += np.where(t >= at, shift, 0.0)
    p = np.sin(2 * np.pi * FREQ * t + phase)
    return t, p, -p


def kicked_runs(charge=5e-15, sign=1.0):
    t0 = 20 * PERIOD + 0.1 * PERIOD
    times = [t0 + k * jitter.KICK_CYCLES * PERIOD for k in range(jitter.KICKS)]
    phases = (np.array(times) / PERIOD) % 1.0
    # the sine's rising zero crossing sits at phase 0 of each period
    shifts = sign * known_isf(phases) * charge
    stop = times[-1] + 8 * PERIOD
    t, p, n = ring_pair([], stop)
    free = jitter.rising_crossings(t, p, n)
    t, p, n = ring_pair(list(zip(times, shifts)), stop)
    kicked = jitter.rising_crossings(t, p, n)
    return free, kicked, times, phases, shifts


def test_kick_phases_known():
    rises = np.arange(10) * PERIOD
    got = jitter.kick_phases(rises, [2.25 * PERIOD, 5.8 * PERIOD])
    assert got == pytest.approx([0.25, 0.8], abs=1e-9)


def test_kick_outside_the_run_fails():
    with pytest.raises(jitter.JitterError):
        jitter.kick_phases(np.arange(5) * PERIOD, [7.5 * PERIOD])


def test_phase_shifts_known_within_5_percent():
    free, kicked, times, phases, shifts = kicked_runs()
    got = jitter.phase_shifts(free, kicked, times, PERIOD)
    assert np.all(np.abs(got - shifts) <= 0.05 * np.abs(shifts).max())
    big = np.abs(shifts) > 0.3 * np.abs(shifts).max()
    assert np.all(np.abs(got[big] / shifts[big] - 1) < 0.05)


def test_isf_table_recovers_the_isf_and_its_sign():
    free, kicked, times, phases, _ = kicked_runs(charge=2e-15)
    ph, h = jitter.isf_table(jitter.kick_phases(free, times),
                             jitter.phase_shifts(free, kicked, times, PERIOD), 2e-15)
    assert np.all(np.diff(ph) > 0)
    assert h == pytest.approx(known_isf(ph), abs=0.05 * 5.5e12)
    # a delayed crossing is a negative shift: swapped runs flip every sign
    back = jitter.phase_shifts(kicked, free, times, PERIOD)
    assert np.sign(back[np.argmax(np.abs(back))]) == -np.sign(
        known_isf(phases)[np.argmax(np.abs(back))])


def test_negative_isf_is_read_negative():
    free, kicked, times, phases, shifts = kicked_runs(sign=-1.0)
    got = jitter.phase_shifts(free, kicked, times, PERIOD)
    assert np.corrcoef(got, shifts)[0, 1] > 0.99
    assert np.mean(got * known_isf(phases)) < 0


def test_isf_at_is_periodic():
    table = (np.array([0.0, 0.5]), np.array([1.0, 3.0]))
    assert jitter.isf_at(table, 0.75) == pytest.approx(2.0)
    assert jitter.isf_at(table, 1.25) == pytest.approx(2.0)
    assert jitter.isf_at(table, -0.25) == pytest.approx(2.0)


def test_unpaired_runs_fail():
    free, kicked, times, _, _ = kicked_runs()
    with pytest.raises(jitter.JitterError):
        jitter.phase_shifts(free, kicked[:-5], times, PERIOD)
    with pytest.raises(jitter.JitterError):
        jitter.phase_shifts(free[:3], kicked[:3], times, PERIOD)


# ----------------------------------------------------------------------------
# integration
# ----------------------------------------------------------------------------
def test_flat_spectrum_gives_its_jitter():
    freq = np.logspace(3, 8, 26)
    got = jitter.jitter_ps(freq, np.full_like(freq, -100.0))
    want = np.sqrt(2 * 1e-10 * (25e6 - 10e3)) / (2 * np.pi * 810e6) * 1e12
    assert want == pytest.approx(13.90, abs=0.01)
    assert got == pytest.approx(want, rel=1e-3)


def test_sloped_spectrum_gives_its_jitter():
    freq = np.logspace(3, 8, 26)
    level = -100 - 20 * np.log10(freq / 1e6)
    want = np.sqrt(2 * 1e-10 * 1e12 * (1 / 10e3 - 1 / 25e6)) / (2 * np.pi * 810e6) * 1e12
    assert jitter.jitter_ps(freq, level) == pytest.approx(want, rel=2e-3)


def test_spectrum_short_of_the_band_fails():
    freq = np.logspace(5, 8, 10)
    with pytest.raises(jitter.JitterError):
        jitter.jitter_ps(freq, np.full_like(freq, -100.0))
    freq = np.logspace(3, 8, 10)
    with pytest.raises(jitter.JitterError):
        jitter.jitter_ps(freq, np.full(9, -100.0))
    with pytest.raises(jitter.JitterError):
        jitter.jitter_ps(freq, np.where(freq > 1e6, np.nan, -100.0))


# ----------------------------------------------------------------------------
# noise output
# ----------------------------------------------------------------------------
def test_raw_file_reads_devices():
    table = jitter.read_raw(CASES / "noise_small.raw")
    devices = jitter.device_noise(table)
    name = "m.xb.xm.msky130_fd_pr__nfet_01v8"
    assert name in devices
    total, flicker = devices[name]
    assert total[0] == pytest.approx(3.878855328200459e-10)
    white, flick = jitter.split_flicker(total, flicker)
    assert np.all(white <= total) and np.all(flick <= total)
    # flicker falls with frequency, so its share does too
    assert flick[0] / total[0] > flick[-1] / total[-1]


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(tmp_path / "none.raw")


def test_truncated_raw_file_fails(tmp_path):
    text = (CASES / "noise_small.raw").read_text()
    (tmp_path / "cut.raw").write_text(text[: int(len(text) * 0.8)])
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(tmp_path / "cut.raw")


def test_garbled_raw_file_fails(tmp_path):
    text = (CASES / "noise_small.raw").read_text()
    (tmp_path / "bad.raw").write_text(text.replace("e-10", "e-1O", 1))
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(tmp_path / "bad.raw")


def test_raw_without_devices_fails(tmp_path):
    table = jitter.read_raw(CASES / "noise_small.raw")
    bare = {k: v for k, v in table.items() if not k.startswith("onoise.")
            and not k.startswith("onoise_r")}
    with pytest.raises(jitter.JitterError):
        jitter.device_noise(bare)


# ----------------------------------------------------------------------------
# noise over the cycle
# ----------------------------------------------------------------------------
def test_coherent_flicker_follows_the_isf_sign():
    points, freqs = 32, 5
    amp = np.full((points, freqs), 2.0)
    zero = np.zeros((points, freqs))
    same = np.ones(points)
    flip = np.where(np.arange(points) < points // 2, 1.0, -1.0)
    # same sign: all of it at low frequency, nothing left for the carrier
    assert jitter.coherent_spectra(zero, amp, same, 4) == pytest.approx(np.full(freqs, 4.0))
    # a sign change over the cycle cancels the low-frequency part
    got = jitter.coherent_spectra(zero, amp, flip, 4)
    assert got == pytest.approx(np.full(freqs, 4.0))
    assert jitter.coherent_spectra(zero, amp * np.where(flip > 0, 1.0, 0.5)[:, None],
                                   flip, 4)[0] == pytest.approx(
        (0.75 ** 2) + (2.5 - 0.75 ** 2))


def test_white_noise_upconverts_by_its_mean_square():
    points, freqs = 32, 3
    white = np.zeros((points, freqs))
    white[:8] = 4.0
    got = jitter.coherent_spectra(white, np.zeros_like(white), np.ones(points), 2)
    # mean 1, mean square 4: 1 at low frequency plus 4 - 1 from the harmonics
    assert got == pytest.approx(np.full(freqs, 4.0))


def test_slicer_jitter_known():
    freq = np.logspace(3, 10, 71)
    onoise = np.where(freq <= 1e9, 1e-8, 1e-30)
    got = jitter.slicer_jitter(freq, onoise, np.full_like(freq, 0.5e-8))
    slope = 2 * np.pi * 50e6 * 0.4
    folded = 1e-16 * (1e9 - 10 ** 7.4) * 2 / 50e6
    want = (1e-16 + folded) / 4 / slope ** 2
    assert got[10] == pytest.approx(want, rel=0.02)
    with pytest.raises(jitter.JitterError):
        jitter.slicer_jitter(freq, onoise, np.zeros_like(freq))


# ----------------------------------------------------------------------------
# loop
# ----------------------------------------------------------------------------
def test_transfers_ends():
    from model import ge_model
    plant = ge_model.Plant(f_ref=50e6)
    low, high = 1e2, 1e9
    shape = jitter.transfers(plant, 16.2, 20e-6, 230e6, np.array([low, high]))
    assert shape["oscillator"][0] < 1e-6 and shape["oscillator"][1] == pytest.approx(1, rel=1e-2)
    assert shape["reference"][0] == pytest.approx(16.2 ** 2, rel=1e-3)
    # current into vctrl, low frequency: the loop turns it into N / (I_cp / 2 pi) of phase
    assert shape["vctrl"][0] == pytest.approx((16.2 * 2 * np.pi / 20e-6) ** 2, rel=1e-3)
    # an unequal pump current moves it by its square, in both directions
    half = jitter.transfers(plant, 16.2, 10e-6, 230e6, np.array([low]))
    assert half["vctrl"][0] / shape["vctrl"][0] == pytest.approx(4, rel=1e-3)


# ----------------------------------------------------------------------------
# netlist reading
# ----------------------------------------------------------------------------
def test_exposed_vco_adds_inner_ports():
    text = (ROOT / "ip" / "ge_vco.spice").read_text()
    out = jitter.exposed_vco(text)
    head = out.splitlines()[0].split()
    assert head[1] == "ge_vco_nodes"
    assert head[-5:] == ["p1", "n1", "p2", "n2", "vring"]
    with pytest.raises(jitter.JitterError):
        jitter.exposed_vco(text.replace(".subckt ge_vco ", ".subckt ge_vco_old "))


def test_ring_terminals_follow_the_stage_ports():
    text = (ROOT / "ip" / "ge_vco.spice").read_text()
    terms = jitter.ring_terminals(text)
    assert terms[("x1", "xmpp")] == ("p1", "vring")
    assert terms[("x1", "xmnn")] == ("n1", "vss")
    assert terms[("x3", "xmlpn")] == ("outn", "vring")


def test_classify():
    assert jitter.classify("m.xvco.x2.xmpp.msky130_fd_pr__pfet_01v8_lvt") == "ring"
    assert jitter.classify("m.xvco.xbp1.xms0.msky130_fd_pr__nfet_01v8") == "ring"
    assert jitter.classify("m.xvco.xmp1.msky130_fd_pr__pfet_01v8_lvt") == "control"
    assert jitter.classify("r.xvco.xrv.x0.rbody") == "control"
    assert jitter.classify("m.xbias.xma1.msky130_fd_pr__pfet_01v8_lvt") == "control"
    assert jitter.classify("m.xbuf.xa.xm1.msky130_fd_pr__pfet_01v8") == "rest"


def test_icp_code():
    two = ["vdd", "icp1", "icp0"]
    assert jitter.icp_code(two) == (1, pytest.approx(20e-6))
    three = ["vdd", "icp2", "icp1", "icp0"]
    # the nominal table at ib_cp of tt (9.52 uA): 9.52 to 25.70 uA
    assert jitter.icp_code(three) == (5, pytest.approx(19.04e-6))
    assert jitter.icp_code(three, 17e-6) == (4, pytest.approx(16.184e-6))
    with pytest.raises(jitter.JitterError):
        jitter.icp_code(["vdd", "vss"])



# ----------------------------------------------------------------------------
# sources together
# ----------------------------------------------------------------------------
def _inputs(scale=1.0):
    freq = np.logspace(3, 10, 36)
    free = {"ring": -100 - 30 * np.log10(freq / 1e6), "control": -90 - 30 * np.log10(freq / 1e6),
            "rest": np.full_like(freq, -200.0), "control_bias": -95 - 30 * np.log10(freq / 1e6),
            "control_vco": -92 - 30 * np.log10(freq / 1e6), "control_top": []}
    free["ring"] = free["ring"] + 10 * np.log10(scale)
    vctrl = {"pump": np.full_like(freq, 1e-24), "r1": np.full_like(freq, 4.9e-25)}
    op = {"vctrl": 0.82, "curve_v": [0.45, 0.85, 1.25], "curve_f": [700e6, 816e6, 936e6]}
    return freq, free, np.full_like(freq, 4e-10), vctrl, 20e-6, np.full_like(freq, 1e-31), op


def test_parts_add_in_power():
    freq, free, amps, vctrl, icp, dtc, op = _inputs()
    got = jitter.combine(op, freq, free, amps, vctrl, icp, dtc)
    parts = np.array(list(got["parts_ps"].values()))
    assert got["jitter_ps"] == pytest.approx(np.sqrt(np.sum(parts ** 2)), rel=1e-3)
    assert set(got["parts_ps"]) == set(jitter.SOURCES)


def test_four_times_the_noise_doubles_a_part():
    freq, free, amps, vctrl, icp, dtc, op = _inputs()
    base = jitter.combine(op, freq, free, amps, vctrl, icp, dtc)
    freq, free, amps, vctrl, icp, dtc, op = _inputs(scale=4.0)
    more = jitter.combine(op, freq, free, amps, vctrl, icp, dtc)
    assert more["parts_ps"]["ring"] == pytest.approx(2 * base["parts_ps"]["ring"], rel=1e-3)
    assert more["parts_ps"]["control"] == pytest.approx(base["parts_ps"]["control"], rel=1e-9)


# ----------------------------------------------------------------------------
# ring nodes
# ----------------------------------------------------------------------------
def _ring_wave(delays, stop=20e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    wave = {"time": t}
    for node, delay in delays.items():
        wave[f"v({node})"] = 0.65 + 0.6 * np.sin(2 * np.pi * (FREQ * t - delay))
    return t, wave


def test_node_delays_known():
    want = {"outp": 0.0, "outn": 0.5, "p1": 2 / 3, "n1": 1 / 6, "p2": 1 / 3, "n2": 5 / 6}
    t, wave = _ring_wave(want)
    got = jitter.node_delays(t, wave, 5e-9, 19e-9)
    for node, delay in want.items():
        assert got[node] == pytest.approx(delay, abs=2e-3)
    # a node that lags more is read as lagging more, not less
    assert got["p1"] > got["p2"]


def test_ring_isf_moves_by_the_delay():
    table = (np.linspace(0, 1, 64, endpoint=False), np.cos(2 * np.pi * np.linspace(0, 1, 64,
                                                                                endpoint=False)))
    delays = {"outp": 0.0, "outn": 0.5, "p1": 0.25, "n1": 0.75, "p2": 0.1, "n2": 0.6}
    got = jitter.ring_isf(table, (np.array([0.0, 0.5]), np.array([2.0, 2.0])), delays, 0.25)
    assert got["outp"] == pytest.approx(0.0, abs=1e-2)
    assert got["p1"] == pytest.approx(1.0, abs=1e-2)
    assert got["outn"] == pytest.approx(0.0, abs=1e-2)
    assert got["vring"] == pytest.approx(2.0)


def test_bias_points_sample_the_cycle():
    delays = {"outp": 0.0, "outn": 0.5, "p1": 2 / 3, "n1": 1 / 6, "p2": 1 / 3, "n2": 5 / 6}
    t, wave = _ring_wave(delays)
    wave["v(vring)"] = np.full_like(t, 1.31)
    points = jitter.bias_points(t, wave, 10 * PERIOD, PERIOD, count=4)
    assert len(points) == 4
    assert points[0]["outp"] == pytest.approx(0.65, abs=1e-3)
    assert points[1]["outp"] == pytest.approx(1.25, abs=1e-3)
    assert points[3]["outp"] == pytest.approx(0.05, abs=1e-3)
    assert points[2]["vring"] == pytest.approx(1.31)


def test_local_kvco_takes_the_segment_of_vctrl():
    op = {"vctrl": 0.82, "curve_v": [0.45, 0.85, 1.25], "curve_f": [700e6, 820e6, 940e6 + 40e6]}
    assert jitter.local_kvco(op) == pytest.approx(300e6)
    op["vctrl"] = 0.9
    assert jitter.local_kvco(op) == pytest.approx(400e6)
    with pytest.raises(jitter.JitterError):
        jitter.local_kvco({"vctrl": 0.8, "curve_v": [0.45], "curve_f": [700e6]})


# ----------------------------------------------------------------------------
# decks follow the cells' ports
# ----------------------------------------------------------------------------
class _Corner:
    def __init__(self, folder, cells):
        self.folder = folder
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(cells)
        self.header = folder / "header.spice"
        self.header.write_text("* header\n")
        self.vdd = 1.8


PUMP3 = """.subckt ge_cp VDD VSS up upb dn dnb ib icp2 icp1
+ icp0 ofs1 ofs0 hold vpre vctrl
R1 vctrl VSS 1k
.ends ge_cp
"""


def test_pump_deck_reads_three_icp_bits(tmp_path):
    text, current = jitter.pump_deck(_Corner(tmp_path, PUMP3), 0.8)
    assert current == pytest.approx(19.04e-6)
    line = next(ln for ln in text.splitlines() if ln.startswith("XCP "))
    assert line.split()[1:-1] == ["VDDA", "0", "up", "upb", "dn", "dnb", "ib_cp", "icp2",
                                  "icp1", "icp0", "ofs1", "ofs0", "hold", "vpre", "vctrl"]
    # code 5: icp2 and icp0 high, icp1 low
    assert "Vicp2s icp2s 0 {vdd}" in text and "Vicp0s icp0s 0 {vdd}" in text
    assert "Vicp1s icp1s 0 0" in text
    assert "VHV vctrl 0 DC 0.80000" in text


def test_pump_deck_refuses_an_unknown_port(tmp_path):
    cells = PUMP3.replace("hold vpre", "hold trim vpre")
    with pytest.raises(jitter.JitterError):
        jitter.pump_deck(_Corner(tmp_path, cells), 0.8)


def test_pump_deck_without_the_cell_fails(tmp_path):
    with pytest.raises(jitter.JitterError):
        jitter.pump_deck(_Corner(tmp_path, "* nothing\n"), 0.8)


def test_jitter_figures_for_the_model_bench(tmp_path, monkeypatch):
    freq, free, amps, vctrl, icp, dtc, op = _inputs()

    def fake(corner, log=None, op=None, plant=None):
        result = jitter.combine(op or given, freq, free, amps, vctrl, icp, dtc)
        result.update({"isf_linearity": 0.04, "seconds": 1.0, "corner": corner,
                       "isf_freq_hz": 810.3e6})
        return result

    given = op

    monkeypatch.setattr(jitter, "estimate", fake)
    out = jitter.jitter_figures("tt", plot=tmp_path / "pn.png")
    assert (tmp_path / "pn.png").stat().st_size > 1000
    assert all(isinstance(v, float) and np.isfinite(v) for v in out.values())
    parts = [out[f"jitter_{k}_ps"] for k in jitter.SOURCES]
    assert out["jitter_ps"] == pytest.approx(np.sqrt(np.sum(np.square(parts))), rel=1e-3)


# ----------------------------------------------------------------------------
# operating point from a measured curve (the model bench's)
# ----------------------------------------------------------------------------
CURVE = ([0.45, 0.85, 1.25], [706.7e6, 816.6e6, 938.7e6])


def test_operating_point_interpolates_the_curve():
    op = jitter.operating_point(3, *CURVE)
    want = 0.45 + (810e6 - 706.7e6) / (816.6e6 - 706.7e6) * 0.4
    assert op["vctrl"] == pytest.approx(want, abs=1e-9)
    assert op["band"] == 3 and op["freq"] == jitter.F_OUT
    assert jitter.local_kvco(op) == pytest.approx((816.6e6 - 706.7e6) / 0.4)


@pytest.mark.parametrize("volts, freqs", [
    ([0.45, 0.85, 1.25], [600e6, 700e6, 800e6]),        # does not reach 810 MHz
    ([0.45, 0.85, 1.25], [938.7e6, 816.6e6, 706.7e6]),  # falling: swapped order
    ([0.45], [810e6]),                                  # one point
])
def test_operating_point_refuses_a_bad_curve(volts, freqs):
    with pytest.raises(jitter.JitterError):
        jitter.operating_point(3, volts, freqs)


def _fake_isf(monkeypatch, ring):
    """isf_runs stood in by a ring whose frequency is ring(vctrl); returns the calls."""
    calls = []

    def fake(cor, band, vctrl, freq, folder):
        calls.append(vctrl)
        return {"period": 1 / ring(vctrl)}
    monkeypatch.setattr(jitter, "isf_runs", fake)
    return calls


class _Vdd:
    vdd = 1.8


def test_isf_at_f_out_keeps_a_run_within_tolerance(monkeypatch):
    op = jitter.operating_point(3, *CURVE)
    calls = _fake_isf(monkeypatch, lambda v: 812e6)
    got, _ = jitter.isf_at_f_out(_Vdd(), op, ".")
    assert calls == [op["vctrl"]] and got["freq"] == 812e6


def test_isf_at_f_out_moves_vctrl_by_a_secant_step(monkeypatch):
    op = jitter.operating_point(3, *CURVE)
    # the ring runs 2% slow at every vctrl: one secant step on the curve's slope
    calls = _fake_isf(monkeypatch, lambda v: 0.98 * np.interp(v, *CURVE))
    got, _ = jitter.isf_at_f_out(_Vdd(), op, ".")
    assert len(calls) == 2 and calls[1] > calls[0]
    assert abs(got["freq"] / jitter.F_OUT - 1) <= jitter.OP_TOLERANCE


def test_isf_at_f_out_fails_when_the_ring_does_not_follow(monkeypatch):
    op = jitter.operating_point(3, *CURVE)
    _fake_isf(monkeypatch, lambda v: 700e6)
    with pytest.raises(jitter.JitterError):
        jitter.isf_at_f_out(_Vdd(), op, ".")


# ----------------------------------------------------------------------------
# the loop at the rule's icp with ge_vco's input in C2
# ----------------------------------------------------------------------------
def _op_plant(c_in=((0.45, 0.85, 1.25), (0.6e-12, 0.35e-12, 0.29e-12))):
    from model import ge_model
    curve = ([0.45, 0.85, 1.25], [690e6, 810e6, 930e6])
    op = {"band": 3, "vctrl": 0.85, "curve_v": curve[0], "curve_f": curve[1]}
    plant = ge_model.Plant(bands={3: curve}, r1=33.4e3, c1=17.7e-12, c2=1.38e-12, c_in=c_in)
    return op, plant


def test_loop_plant_keeps_a_given_input_and_measures_a_missing_one(monkeypatch, tmp_path):
    op, plant = _op_plant()

    class Cor:
        folder = tmp_path
        name = "tt"
    got = jitter.loop_plant(Cor(), op, plant)
    assert got.c2_at(0.85) == pytest.approx(1.73e-12)
    asked = []

    def measured(cor, band, vctrl, folder):
        asked.append((band, vctrl))
        return 0.4e-12
    monkeypatch.setattr(jitter.vctrl_load, "input_capacitance", measured)
    op, bare = _op_plant(c_in=())
    got = jitter.loop_plant(Cor(), op, bare)
    assert asked == [(3, 0.85)] and got.c2_at(0.85) == pytest.approx(1.78e-12)


def test_icp_rule_takes_the_band_search_k():
    op, plant = _op_plant()
    plant.check()
    # 300 MHz/V at N 16.2: the rule's target 12.2 units, code 1 (12 units)
    assert jitter.icp_rule(plant, 3) == 1
    # the count between the plant's own taps (13/36 and 21/36 of 1.71 V), scaled by 0.4 V
    low = dataclasses.replace(plant, vpre=(0.6175, 0.8075, 0.9975))
    assert analysis.kvco_search(low, 3) == pytest.approx(300e6 * 0.38 / 0.4)
    steep = dataclasses.replace(plant, bands={3: ([0.45, 0.85, 1.25], [810e6 - 60e6, 810e6,
                                                                        810e6 + 60e6])})
    steep.check()
    # 150 MHz/V: 24.4 units, code 6 (23 units)
    assert jitter.icp_rule(steep, 3) == 6


def test_combine_takes_the_plant_with_the_input_folded_in():
    freq, free, amps, vctrl, icp, dtc, op = _inputs()
    op_, plant = _op_plant()
    plant.check()
    with pytest.raises(jitter.JitterError):
        jitter.combine(op, freq, free, amps, vctrl, 10e-6, dtc, plant)
    with_in = jitter.combine(op, freq, free, amps, vctrl, 10e-6, dtc, plant.at_lock(0.85))
    without = jitter.combine(op, freq, free, amps, vctrl, 10e-6, dtc,
                             dataclasses.replace(plant, c_in=()))
    assert with_in["c2"] == pytest.approx(1.73e-12) and without["c2"] == pytest.approx(1.38e-12)
    # a quarter more C2 lowers the margin
    assert with_in["phase_margin_deg"] < without["phase_margin_deg"] - 1.0
