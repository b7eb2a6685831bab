# ============================================================================
# test_loop_check.py: the loop bench's check run: divider preset and figures
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
from ge import cosim  # noqa: E402

VDD = 1.8


def rest(word):
    return {"o": [0] * 4, "m": [0] * 4, "p": list(loop.divider_word(word)), "div": 0}


# ---------------------------------------------------------------- ge_div's logic
def test_program_bits():
    # p0..p3 then ext: 19 = 1 0011, 20 = 1 0100, 12 = 0 1100 (cell 3 out)
    assert loop.divider_word(19) == (1, 1, 0, 0, 1)
    assert loop.divider_word(20) == (0, 0, 1, 0, 1)
    assert loop.divider_word(12) == (0, 0, 1, 1, 0)
    for word in (7, 32):
        with pytest.raises(loop.SimError):
            loop.divider_word(word)


def test_every_modulus_counts_its_word():
    for word in range(8, 32):
        counts = loop.divider_counts(rest(word), [word], 12 * word)
        assert counts[1:] == [word] * (len(counts) - 1), word


def test_a_word_sets_the_count_after_the_edge_it_is_loaded_before():
    # words[j] is on the inputs from div edge j and sets the count from edge j to j+1
    words = [19, 20, 19, 8, 31, 12, 25, 20, 20]
    counts = loop.divider_counts(rest(19), words, 300)
    assert counts[:len(words) - 1] == words[:-1]


def test_swallow_cells_hold_the_count_in_cell_3_only_when_in():
    # with ext low cell 3 stays waiting whatever its program bit
    state = rest(12)
    for _ in range(60):
        loop.divider_edge(state, 12)
        assert state["o"][3] == 0 and state["m"][3] == 0


# ---------------------------------------------------------------- the preset
def test_preset_words_of_the_locked_run():
    # N = 19.8: fraction 0.8; the residue two edges before edge 0 (the middle of code
    # 64's bin, 0.496) is below it, so the count ending at edge 0 carried: 20; MOD0 is 20
    assert loop.preset_words(19.8) == (20, 20)
    # N = 19.2: residue 0.496 above 0.2: 19 ends; 0.496 + 0.2 carries nothing: MOD0 19
    assert loop.preset_words(19.2) == (19, 19)
    ending, following = loop.preset_words(19.8)
    mods, _ = cosim.preload_sequence(19.8, 2)
    assert following == mods[0]


def test_preset_of_a_count_of_20():
    state, remaining = loop.divider_point(20, 20)
    # 9 clk edges before the end: cells 0 to 2 low (their clocks), cell 3 out and
    # swallowing (o3 high), cells 2 and 3 with m high, the word 20 held
    assert remaining == 9
    assert state == {"o": [0, 0, 0, 1], "m": [0, 0, 1, 1], "p": [0, 0, 1, 0, 1], "div": 0}


@pytest.mark.parametrize("ending,following", [(20, 20), (19, 20), (20, 19), (19, 19),
                                              (12, 13), (31, 8)])
def test_preset_ends_its_count_then_counts_whole(ending, following):
    state, remaining = loop.divider_point(ending, following)
    assert remaining >= loop.PRESET_EDGES
    assert state["o"][:3] == [0, 0, 0] and state["div"] == 0
    edges = [k + 1 for k in range(4 * 32) if loop.divider_edge(state, following)]
    # div rises at the preset's remaining-th clk edge, then every count is the word
    assert edges[0] == remaining
    assert list(np.diff(edges)) == [following] * (len(edges) - 1)


def test_preset_with_a_clock_high_is_refused():
    # one clk edge after a point with every clock low, o0 is high
    state, remaining = loop.divider_point(20, 20)
    with pytest.raises(loop.SimError):
        loop.divider_preset(20, 20, remaining - 1)
    with pytest.raises(loop.SimError):
        loop.divider_preset(20, 20, 40)


def netlist_nodes():
    """{subckt: set of its ports and nodes, and instance name: subckt} from ip/ge_div.spice."""
    text = (loop.ROOT / "ip" / "ge_div.spice").read_text()
    nodes, instances = {}, {}
    for name, body in loop.subckt_blocks(text).items():
        lines = [line.split() for line in body.splitlines() if line.strip()
                 and not line.startswith("*")]
        nodes[name] = set(lines[0][2:])
        instances[name] = {}
        for words in lines[1:]:
            if words[0].lower().startswith("x"):
                pins = [w for w in words[1:] if "=" not in w]
                instances[name][words[0].lower()] = pins[-1]
                if pins[-1].startswith("sky130"):
                    nodes[name] |= set(pins[:4])
                else:
                    nodes[name] |= set(pins[:-1])
    return nodes, instances


def test_preset_nodes_are_ge_div_storage_nodes():
    nodes, instances = netlist_nodes()
    text = loop.divider_start(loop.divider_point(20, 20)[0])
    found = re.findall(r"v\(xpll\.xdiv\.([^)]+)\)=(0|\{vdd\})", text)
    assert len(found) == 8 * 3 + 3 + 5
    for path, _ in found:
        subckt = "ge_div"
        parts = path.split(".")
        for inst in parts[:-1]:
            subckt = instances[subckt][inst]
        assert parts[-1] in nodes[subckt], path


def test_preset_levels_follow_the_state():
    text = loop.divider_start(loop.divider_point(20, 20)[0])
    # o3 high: its qb low; cell 2's m high: mb2 low; the others wait
    assert "v(xpll.xdiv.ob3)=0" in text and "v(xpll.xdiv.mb2)=0" in text
    assert "v(xpll.xdiv.ob0)={vdd}" in text and "v(xpll.xdiv.mb0)={vdd}" in text
    # every flop's tail precharged, div low, the register closed, word 20 in its latches
    assert text.count(".xt.y)={vdd}") == 8
    assert "v(xpll.xdiv.div_n)={vdd}" in text and "v(xpll.xdiv.sampled_n)={vdd}" in text
    assert "v(xpll.xdiv.xl2.s)={vdd}" in text and "v(xpll.xdiv.xl4.s)={vdd}" in text
    assert "v(xpll.xdiv.xl0.s)=0" in text and "v(xpll.xdiv.xl3.s)=0" in text
    # first stages: x = !f; cell 0 is about to leave waiting (o0 next high: x low)
    assert "v(xpll.xdiv.xo0.x)=0" in text


# ---------------------------------------------------------------- check figures
def pulses(t, edges, width=2e-9):
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + width)] = VDD
    return v


def check_wave(div_shift=0.0, lead_edge=None, word=20, miscount_at=None):
    """A check run's waves: a 990 MHz clock, div every `word` clocks, references on
    the div edges displaced as the bench displaces them, vctrl moved by each correction."""
    period = 1 / 990e6
    t = np.arange(0.0, 240e-9, 2e-12)
    clock_edges = 5e-9 + period * np.arange(230)
    div_index = [0]
    for j in range(11):
        div_index.append(div_index[-1] + (word + 1 if j == miscount_at else word))
    div_edges = clock_edges[div_index] + 0.3e-9 + div_shift
    ref_edges = clock_edges[div_index] + 0.3e-9 + loop.displaced(len(div_index))
    if lead_edge is not None:
        div_edges = np.concatenate(([lead_edge], div_edges))
    clock = pulses(t, clock_edges, period / 2)
    vctrl = np.full_like(t, 1.0)
    for r, d in zip(ref_edges, div_edges[-len(ref_edges):]):
        # lagging divider (d > r) adds charge: vctrl rises after the comparison
        vctrl += np.where(t > max(r, d) + 1e-9, 1e-3 * np.sign(d - r), 0.0)
    wave = {"time": t, "v(clk_out)": clock, "v(xpll.div)": pulses(t, div_edges),
            "v(xpll.ref_dtc)": pulses(t, ref_edges), "v(xpll.vctrl)": vctrl,
            "v(xpll.xlpf.x)": vctrl, "i(vdda)": np.full_like(t, -2.5e-3)}
    for i, bit in zip(range(4, -1, -1), loop.bits(word, 5)):
        wave[f"v(modword{i})"] = np.full_like(t, VDD * bit)
    return wave


def test_check_figures_of_a_locked_run():
    figures = loop.check_figures(check_wave(), VDD)
    assert figures["count_errors"] == 0 and figures["count_cycles"] == 11
    assert figures["correction_errors"] == 0
    # edge 0 in phase, 1 to 5 lead by DISPLACE, 6 to 10 lag (edge 11 has no whole comparison)
    assert figures["judged_leading"] == 5 and figures["judged_lagging"] == 5
    assert figures["last_error_ps"] == pytest.approx(500.0, abs=3)
    assert figures["power_mw"] == pytest.approx(2.5e-3 * VDD * 1e3, rel=1e-6)
    assert figures["first_error_ps"] == pytest.approx(0.0, abs=3)
    assert figures["first_div_ns"] == pytest.approx(5.3, abs=0.01)


def test_check_figures_start_errors_per_edge():
    # a divider 100 ps late throughout: every edge's start error reads +100 ps
    figures = loop.check_figures(check_wave(div_shift=100e-12), VDD)
    assert figures["first_error_ps"] == pytest.approx(100.0, abs=3)
    assert figures["last_error_ps"] == pytest.approx(600.0, abs=3)
    # edges counted from the first reference edge, the first one left out of a run
    ref = 5.3e-9 + np.arange(2, 12) / loop.F_REF
    errors = np.full(10, 100e-12) - loop.displaced(12)[2:]
    edges, shift, start = loop.start_errors(ref, errors, 5.3e-9)
    assert list(edges) == list(range(2, 12))
    assert list(shift) == [loop.DISPLACE] * 4 + [-loop.DISPLACE] * 6
    assert start == pytest.approx(np.full(10, 100e-12), abs=1e-15)


def test_check_figures_the_first_edge_ends_the_preset_count():
    # the synthetic divider's first edge follows clock edge 0: one clk edge before it
    assert loop.check_figures(check_wave(), VDD, preset_edges=1)["count_errors"] == 0
    for edges in (0, 2, 9):
        with pytest.raises(loop.SimError):
            loop.check_figures(check_wave(), VDD, preset_edges=edges)


def test_check_figures_count_the_first_whole_count():
    # a first count one clock long is caught
    assert loop.check_figures(check_wave(miscount_at=0), VDD)["count_errors"] == 1


def test_check_figures_fail_on_a_divider_edge_before_the_first_count():
    with pytest.raises(loop.SimError):
        loop.check_figures(check_wave(lead_edge=1.5e-9), VDD)


def test_displaced_edges():
    shift = loop.displaced(11)
    assert shift[0] == 0.0 and np.all(shift[1:6] == loop.DISPLACE)
    assert np.all(shift[6:] == -loop.DISPLACE)
    # the crystal's start moved the edges after the aligned one by about 220 ps
    assert loop.DISPLACE - 220e-12 >= 4 * 60e-12
