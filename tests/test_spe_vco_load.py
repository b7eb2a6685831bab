# ============================================================================
# test_spe_vco_load.py: ge_vco's load on vctrl in the spe bench, and which
# runs read the figures that decide no row
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spe  # noqa: E402

VCO_CELLS = """.subckt ge_vco_ctrl VDD VSS vctrl ib vring
.ends ge_vco_ctrl
.subckt ge_vco VDD VSS vctrl ib band3 band2 band1 band0 outp outn
.ends ge_vco
"""


class _Corner:
    def __init__(self, folder, name="tt", seed="1", cells=VCO_CELLS):
        self.folder, self.name, self.seed = folder, name, seed
        self.first_sample = seed in (None, "", "1")
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("* cells\n" + cells)
        self.header = folder / "header.spice"
        self.header.write_text("* header\n")
        self.vdd = 1.8


def instances(text):
    return [ln.split() for ln in text.splitlines() if ln[:1] in ("X", "x")]


def decks(corner, vco="ctrl"):
    out = [spe.charge_deck(corner, f"charge{n}", *job, vco=vco)
           for n, job in enumerate(spe.jobs_of(corner.name))]
    return out + [spe.sign_deck(corner, vco)]


# ----------------------------------------------------------------------------
# the load is the cell's own, never a typed copy
# ----------------------------------------------------------------------------
def test_every_transient_deck_loads_vctrl_with_the_cells_control_path(tmp_path):
    for name, text in decks(_Corner(tmp_path)):
        vco = [w for w in instances(text) if w[-1] == "ge_vco_ctrl"]
        assert len(vco) == 1, name
        # ports VDD VSS vctrl ib vring; ib from ge_bias's ib_vco output
        assert vco[0][1:5] == ["vdd", "0", "vc0", f"ib0_{spe.BIAS_OUTS.index('ib_vco')}"], name
        # no typed device of ge_vco's (the former copy's LVT V-to-I and its mirror)
        assert "nfet_01v8_lvt" not in text and "pfet_01v8_lvt" not in text, name


def test_the_vco_comes_after_every_other_instance(tmp_path):
    # ngspice draws mismatch in netlist order: the pump's, the PFD's and the
    # bias's draws do not depend on the load placed after them
    for name, text in decks(_Corner(tmp_path)):
        assert instances(text)[-1][-1] == "ge_vco_ctrl", name


def test_ring_mode_runs_the_whole_cell_into_its_buffer_and_keeps_the_other_draws(tmp_path):
    corner = _Corner(tmp_path)
    for (name, ctrl), (_, ring) in zip(decks(corner), decks(corner, "ring")):
        cells = [w[-1] for w in instances(ring)]
        assert cells.count("ge_vco") == 1 and cells.count("ge_obuf") == 1, name
        assert "ge_vco_ctrl" not in cells
        vco = next(w for w in instances(ring) if w[-1] == "ge_vco")
        assert vco[3:5] == ["vc0", f"ib0_{spe.VCO_OUT}"]
        before = instances(ctrl)[:-1]
        assert instances(ring)[:len(before)] == before, name


def test_each_output_of_a_bias_feeds_one_load(tmp_path):
    for name, text in decks(_Corner(tmp_path)):
        bias = next(w for w in instances(text) if w[-1] == "ge_bias")
        for node in bias[6:11]:
            users = [w for w in instances(text) if node in w and w[0] != bias[0]]
            assert len(users) == 1, (name, node, users)


def test_bleed_deck_has_no_vco(tmp_path):
    # it reads DC currents into the held vctrl, which a gate does not carry
    text = spe.bleed_deck(_Corner(tmp_path))
    assert "ge_vco" not in text


def test_a_netlist_without_ge_vco_fails(tmp_path):
    with pytest.raises(spe.spice.SimError, match="ge_vco"):
        spe.require_vco(_Corner(tmp_path, cells=".subckt ge_cp a b\n.ends ge_cp\n"))
    spe.require_vco(_Corner(tmp_path))


def test_unknown_vco_mode_fails():
    with pytest.raises(spe.MeasureError):
        spe.vco_load(0, "ib0_2", "typed", 1.8)


# ----------------------------------------------------------------------------
# the figures that decide no row: tt's first sample, or when asked
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("name, seed, forced, due", [
    ("tt", "1", False, True),
    ("tt", None, False, True),
    ("tt", "2", False, False),
    ("ss_hot", "1", False, False),
    ("sf_cold", "3", False, False),
    ("sf_cold", "3", True, True),
])
def test_extras_on_tts_first_sample_or_when_asked(tmp_path, name, seed, forced, due):
    assert spe.extras_due(_Corner(tmp_path, name, seed), forced) is due


def test_without_extras_the_row_keeps_every_point_and_drops_the_one_sided_copy():
    for corner in ("tt", "ss_hot"):
        with_extras = spe.jobs_of(corner, True)
        without = spe.jobs_of(corner, False)
        assert [j for j in with_extras if j[3] == "one_sided"] == [(7, 0, spe.VC_MID, "one_sided")]
        assert without == [j for j in with_extras if j[3] == "charge"]
        assert [(c, v) for c, _, v, _ in without] == spe.vctrl_points(corner)


def test_seed_is_refused_inside_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nonexistent/header.spice")
    with pytest.raises(spe.MeasureError):
        spe.corner_of(spe.parse_args(["--seed", "2"]))


def test_seed_outside_signoff_switches_mismatch_on_with_that_seed(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    corner = spe.corner_of(spe.parse_args(["--corner", "ss_hot", "--seed", "2",
                                           "--folder", str(tmp_path)]))
    header = Path(corner.header).read_text()
    assert corner.name == "ss_hot" and corner.seed == "2" and not corner.first_sample
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=2" in header
    plain = spe.corner_of(spe.parse_args(["--corner", "tt", "--folder", str(tmp_path / "p")]))
    assert ".param MC_MM_SWITCH=0" in Path(plain.header).read_text() and plain.first_sample
