# ============================================================================
# test_pfd_decks.py: the pfd bench's edges, windows and decks
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfd  # noqa: E402
from ge.measure import MeasureError  # noqa: E402

NS = 1e-9


class _Corner:
    def __init__(self, folder):
        self.folder = folder
        self.name = "tt"
        self.seed = None
        self.netlist = folder / "cells.spice"
        self.netlist.write_text("* cells\n")
        self.header = folder / "header.spice"
        self.header.write_text("* header\n")
        self.vdd = 1.8
        self.first_sample = True


def test_sweep_holds_the_divider_up_to_ten_ns_ahead_and_behind():
    refs, divs = pfd.sweep_edges()
    offsets = [round((d - r) / NS, 3) for r, d in zip(refs, divs)]
    assert offsets[:8] == [-1, -2.5, -3, -4, -5, -6, -8, -10]
    assert all(o > 0 for o in offsets[8:])
    assert refs[0] - 10 * NS > 2 * NS       # the earliest divider edge after the start


def test_run_edges_two_percent_fast():
    refs, divs = pfd.run_edges(0.02)
    assert len(refs) == len(divs) == 30
    assert divs[0] == refs[0]
    assert divs[1] - divs[0] == pytest.approx(20 * NS / 1.02)
    assert refs[-1] - divs[-1] == pytest.approx(29 * 20 * NS * (1 - 1 / 1.02))


def test_windows_part_each_cycle_between_its_neighbours():
    refs, divs = pfd.sweep_edges()
    b = pfd.boundaries(refs, divs)
    assert len(b) == len(refs) + 1
    for k, (r, d) in enumerate(zip(refs, divs)):
        assert b[k] < min(r, d) and max(r, d) + 1 * NS < b[k + 1]
    # the divider 10 ns ahead sits inside its own window, past the one before
    k = pfd.SWEEP_NS.index(-10)
    assert b[k] == pytest.approx(0.5 * (refs[k - 1] + divs[k]))


def test_windows_refuse_crowded_cycles():
    with pytest.raises(MeasureError):
        pfd.boundaries([10 * NS, 30 * NS], [18 * NS, 21 * NS])


def test_deck_drives_div_from_ge_div_and_starts_the_pfd_idle(tmp_path):
    corner = _Corner(tmp_path)
    name, text = pfd.freq_deck(corner, "sweep", *pfd.sweep_edges())
    assert name == "sweep"
    assert "Xdd0 vdd 0 dsrc div0 ge_div_driver" in text
    assert "sky130_fd_sc_hd__buf_2 $ the logic's clk_div buffer" in text
    assert "ge_pfd" in text and "ge_cp" in text and "ge_lpf" in text and "ge_vco_ctrl" in text
    assert ".ic v(xp0.yu)={vdd} v(xp0.yd)={vdd}" in text
    assert "reltol=1e-4" in text
    # icp code 2 (0 1 0 on icp2..0) and ofs 0
    pump = next(ln for ln in text.splitlines() if ln.startswith("Xc0 "))
    assert pump.split()[8:11] == ["lo", "hi", "lo"]
    assert pump.split()[11:18] == ["lo"] * 7
