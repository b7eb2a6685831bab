# ============================================================================
# test_spe_decks.py: the spe bench's decks: one pump a ge_bias, own draws, few vectors
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spe  # noqa: E402
from ge.measure import MeasureError  # noqa: E402


class _Corner:
    def __init__(self, folder, name="tt", seed="1"):
        self.folder = folder
        self.name = name
        self.seed = seed
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("* cells\n")
        self.header = folder / "header.spice"
        self.header.write_text("* header\n.option seed=1\n")
        self.vdd = 1.8
        self.first_sample = seed in (None, "", "1")


def lines_of(text, kind):
    return [ln for ln in text.splitlines() if ln.split() and ln.split()[-1] == kind]


def each_output_used_once(text):
    """Every ge_bias output feeds exactly one pump or diode load."""
    for bias in lines_of(text, "ge_bias"):
        for node in bias.split()[6:11]:
            users = [ln for ln in text.splitlines()
                     if node in ln.split() and not ln.startswith(bias.split()[0] + " ")]
            assert len(users) == 1, (node, users)


def charge_decks(corner):
    return [spe.charge_deck(corner, f"charge{n}", *job)
            for n, job in enumerate(spe.jobs_of(corner.name))]


# ----------------------------------------------------------------------------
# charge decks
# ----------------------------------------------------------------------------
def test_each_pump_has_a_bias_of_its_own_on_ib_cp(tmp_path):
    for name, text in charge_decks(_Corner(tmp_path)):
        assert len(lines_of(text, "ge_bias")) == 1, name
        pumps = lines_of(text, "ge_cp")
        assert len(pumps) == 1, name
        assert f"ib0_{spe.BIAS_OUTS.index('ib_cp')}" in pumps[0].split()
        each_output_used_once(text)


def test_every_charge_deck_draws_the_samples_one_chip(tmp_path):
    # no seed of its own: the header's (the sample's) seed applies to every deck
    corner = _Corner(tmp_path)
    decks = charge_decks(corner)
    assert all(".option seed=" not in text for _, text in decks)
    # ngspice draws mismatch in netlist order: the same instances of the same
    # cells in the same order give every point the same draw
    def instances(text):
        return [(ln.split()[0], ln.split()[-1]) for ln in text.splitlines()
                if ln[:1] in ("X", "x")]
    first = instances(decks[0][1])
    assert first and any(cell == "ge_cp" for _, cell in first)
    for name, text in decks[1:]:
        assert instances(text) == first, name


def test_without_a_sample_no_seed_is_written(tmp_path):
    for name, text in charge_decks(_Corner(tmp_path, seed=None)):
        assert ".option seed=" not in text, name


def test_decks_save_only_what_they_write(tmp_path):
    corner = _Corner(tmp_path)
    decks = charge_decks(corner) + [spe.sign_deck(corner)]
    for name, text in decks:
        saved = next(ln for ln in text.splitlines() if ln.startswith("save ")).split()[1:]
        written = next(ln for ln in text.splitlines() if ln.startswith("wrdata ")).split()[2:]
        assert saved and sorted(saved) == sorted(written), name
        assert text.index("save ") < text.index("\nrun\n")


def test_one_sided_deck_probes_its_dummy_node(tmp_path):
    decks = charge_decks(_Corner(tmp_path))
    kinds = [kind for *_, kind in spe.jobs_of("tt")]
    assert kinds.count("one_sided") == 1
    for (name, text), kind in zip(decks, kinds):
        written = next(ln for ln in text.splitlines() if ln.startswith("wrdata ")).split()[2:]
        assert (kind == "one_sided") == ("v(xc0.vdum)" in written), name
        assert spe.IB_PROBE in written and "v(up0)" in written and "v(dn0)" in written


def test_charge_deck_ends_at_its_last_sample(tmp_path):
    times = spe.sample_times()
    assert times[0] == pytest.approx(0.0)
    assert np.diff(times) == pytest.approx([spe.T_REF, spe.T_REF])
    name, text = charge_decks(_Corner(tmp_path))[0]
    tran = next(ln for ln in text.splitlines() if ln.startswith(".tran")).split()
    assert times[-1] <= float(tran[2]) < times[-1] + 1e-9
    assert "reltol=1e-4" in text and "trtol=2" in text


def test_pwl_edges_out_of_order_fail():
    with pytest.raises(MeasureError):
        spe.pwl_edges("d", "dsrc", [3e-9, 23e-9], [7e-9, -7e-9], 1.8, [18e-9, 18e-9])


def test_unknown_copy_kind_fails(tmp_path):
    with pytest.raises(MeasureError):
        spe.charge_deck(_Corner(tmp_path), "charge0", 0, 0, 0.85, "both")


# ----------------------------------------------------------------------------
# start check and the pump's own ib
# ----------------------------------------------------------------------------
def _wave(up0=0.0, ib=10e-6, drop=None):
    w = {"time": np.array([0.0, 1e-9]), "v(up0)": np.array([up0, 0.0]),
         "v(dn0)": np.array([0.0, 0.0]), "v(vc0)": np.array([0.85, 0.85]),
         "v(ref0)": np.array([0.0, 0.0]), "v(div0)": np.array([0.0, 0.0]),
         "v(xf0.x)": np.array([0.85, 0.85]), spe.IB_PROBE: np.array([ib, ib])}
    if drop:
        del w[drop]
    return w


def test_start_check_returns_the_pumps_ib():
    assert spe.check_start("c", _wave(ib=9.5e-6), 1.8) == pytest.approx(9.5e-6)


def test_start_check_fails_on_a_pulse_at_the_operating_point_or_a_garbled_ib():
    with pytest.raises(MeasureError):
        spe.check_start("c", _wave(up0=1.7), 1.8)
    with pytest.raises(MeasureError):
        spe.check_start("c", _wave(ib=-1e-6), 1.8)
    with pytest.raises(MeasureError):
        spe.check_start("c", _wave(ib=float("nan")), 1.8)
    with pytest.raises(spe.spice.SimError):
        spe.check_start("c", _wave(drop=spe.IB_PROBE), 1.8)


# ----------------------------------------------------------------------------
# load and bleed decks
# ----------------------------------------------------------------------------
def test_load_decks_hold_five_pumps_at_most_and_their_vco_loads(tmp_path):
    corner = _Corner(tmp_path, "ss_hot")
    points = [(0, v) for v in spe.vctrl_levels("ss_hot")]
    assert len(points) == 17   # 0.45 to 1.25 V in 50 mV steps
    for first in range(0, len(points), spe.PER_BIAS):
        group = points[first:first + spe.PER_BIAS]
        text = spe.load_deck(corner, f"load{first}", group)
        # the pumps on ge_bias 0, each point's ge_vco control path on ge_bias 1
        assert len(lines_of(text, "ge_bias")) == 2
        assert len(lines_of(text, "ge_cp")) == len(group) <= spe.PER_BIAS
        vcos = lines_of(text, "ge_vco_ctrl")
        assert [ln.split()[3:5] for ln in vcos] == [[f"vc{n}", f"ib1_{n}"] for n in range(len(group))]
        each_output_used_once(text)
        for n, (code, vctrl) in enumerate(group):
            assert f"Vcal{n} vc{n} 0 dc {vctrl} ac 1" in text


def test_a_short_group_loads_the_spare_outputs(tmp_path):
    text = spe.load_deck(_Corner(tmp_path), "load", [(0, 0.45), (7, 1.25)])
    assert len(lines_of(text, "ge_cp")) == 2
    each_output_used_once(text)


def test_every_point_takes_its_levels_load():
    loads = {(0, 0.85): 260e-15, (0, 0.45): 400e-15}
    assert spe.load_at(loads, 0, 0.85) == pytest.approx(260e-15)
    assert spe.load_at(loads, 5, 0.85) == pytest.approx(260e-15)
    assert spe.load_at(loads, 7, 0.45) == pytest.approx(400e-15)
    with pytest.raises(KeyError):
        spe.load_at(loads, 3, 1.25)
    levels = spe.vctrl_levels("ss_hot")
    assert all((0, v) in {(0, x) for x in levels} for _, v in spe.vctrl_points("ss_hot"))


def test_bleed_deck_switches_ofs5_of_every_code_between_two_points(tmp_path):
    text = spe.bleed_deck(_Corner(tmp_path))
    pumps = lines_of(text, "ge_cp")
    assert len(pumps) == len(spe.CODES)
    for code, ln in zip(spe.CODES, pumps):
        pins = ln.split()
        # ofs6..ofs0 follow icp2..0; ofs5 alone is switched
        assert pins[8:11] == ["hi" if (code >> b) & 1 else "lo" for b in (2, 1, 0)]
        assert pins[11:18] == ["lo", "ofs5", "lo", "lo", "lo", "lo", "lo"]
        assert f"Vcal{code} vc{code} 0 dc {spe.VC_MID} ac 1" in text
    each_output_used_once(text)
    ctl = text[text.index(".control"):]
    assert ctl.index("op\n") < ctl.index("alter vofs") < ctl.rindex("op\n")


def test_charge_decks_start_the_pfd_idle_and_probe_its_inputs(tmp_path):
    # ge_pfd's flops hold either state while ref and div are low: the decks preset both clear
    corner = _Corner(tmp_path)
    for name, text in charge_decks(corner):
        assert ".ic v(xp0.yu)={vdd} v(xp0.yd)={vdd}" in text, name
        assert [ln for ln in text.splitlines() if "xp0." in ln] == [
            ".ic v(xp0.yu)={vdd} v(xp0.yd)={vdd}"], name
        assert "save v(vc0) v(xf0.x) v(up0) v(dn0) v(ref0) v(div0)" in text, name


def test_every_corner_steps_vctrl_by_50_mv():
    for corner in spe.spice.CORNERS:
        levels = spe.vctrl_levels(corner)
        assert levels[0] == 0.45 and levels[-1] == 1.25 and len(levels) == 17
        assert np.allclose(np.diff(levels), 0.05)
        assert len(spe.vctrl_points(corner)) == 8 + 2 * 16
    with pytest.raises(MeasureError):
        spe.vctrl_levels("typical")


def test_nominal_pass_steps_by_100_mv_from_end_to_end():
    levels = spe.nominal_levels("sf_cold")
    assert levels[0] == 0.45 and levels[-1] == 1.25 and len(levels) == 9
    assert np.allclose(np.diff(levels), 0.1)


def test_nominal_pass_on_each_corners_first_sample_only(tmp_path):
    assert spe.nominal_due(_Corner(tmp_path, "sf_cold", "1"))
    assert not spe.nominal_due(_Corner(tmp_path, "sf_cold", "2"))
    assert not spe.nominal_due(_Corner(tmp_path, "sf_cold", None))


def test_edge_and_pulse_windows_hold_each_cycles_edges_and_pulses():
    for (a, b), (c, d), e in zip(spe.edge_windows(), spe.pulse_windows(), spe.edge_times(2)):
        for off in spe.CHARGE_OFFSETS + [0.0]:
            assert a < e + off < e + off + 200e-12 < b     # the input edge and a driver's delay
        assert c <= a and d >= e + 3e-9                     # both pulses (up to about 500 ps)
    # the windows of the two cycles do not overlap, and each ends before the next sample time
    (a0, b0), (a1, b1) = spe.pulse_windows()
    assert b0 < a1 and b1 < spe.sample_times()[-1]
