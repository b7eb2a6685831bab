# ============================================================================
# test_dtc_windows.py: known answers for the DTC's windowed decks and the
# dtc bench's extras and comparison entry points
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dtc  # noqa: E402
from ge import dtc_char  # noqa: E402
from ge.measure import MeasureError  # noqa: E402

PERIOD = dtc_char.PERIOD
FIRST = dtc_char.FIRST_CROSSING


def ramp_edge(rise, stop=8e-9, step=5e-12, edge=40e-12, vdd=1.8):
    """A window whose output rises once, its 50 % point at rise + edge / 2."""
    t = np.arange(0, stop, step)
    return t, vdd * np.clip((t - rise) / edge, 0, 1)


# ---------------------------------------------------------------- a window's delay
def test_window_delay_known_value_and_sign():
    t, v = ramp_edge(3.5e-9)
    # crossing 2.8 ns into the window: 0.7 ns plus half the 40 ps ramp
    assert dtc_char.window_delay(t, v, 1.8, 2.8e-9, after=4e-9) == pytest.approx(
        0.72e-9, abs=0.5e-12)
    # an edge before the crossing reads negative
    assert dtc_char.window_delay(t, v, 1.8, 3.9e-9, after=4e-9) == pytest.approx(
        -0.38e-9, abs=0.5e-12)


def test_window_delay_no_edge_gives_nan():
    t = np.arange(0, 8e-9, 5e-12)
    assert np.isnan(dtc_char.window_delay(t, np.zeros_like(t), 1.8, 2.8e-9, after=4e-9))


def test_window_delay_two_edges_fail_or_give_nan():
    t, v = ramp_edge(3.0e-9)
    v[(t > 4e-9) & (t < 4.2e-9)] = 0.0
    with pytest.raises(MeasureError):
        dtc_char.window_delay(t, v, 1.8, 2.8e-9, after=4e-9)
    assert np.isnan(dtc_char.window_delay(t, v, 1.8, 2.8e-9, after=4e-9, strict=False))


def test_window_delay_needs_a_low_start_and_a_long_enough_window():
    t, v = ramp_edge(3.0e-9)
    with pytest.raises(MeasureError):
        dtc_char.window_delay(t, v + 1.8, 1.8, 2.8e-9, after=4e-9)
    with pytest.raises(MeasureError):
        dtc_char.window_delay(t, v, 1.8, 4.5e-9, after=4e-9)


# ---------------------------------------------------------------- the window's start
def strobe_wave(openings, vdd=1.8, stop=60e-9, step=10e-12, edge=50e-12):
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for start, end in openings:
        v += np.clip((t - start) / edge, 0, 1) - np.clip((t - end) / edge, 0, 1)
    return t, vdd * v


def test_strobe_middle_takes_the_last_whole_opening_after_a_time():
    t, v = strobe_wave([(13e-9, 15.5e-9), (33e-9, 35.5e-9), (53e-9, 59.99e-9)])
    middle, start, end = dtc_char.strobe_middle(t, v, 1.8, after=20e-9)
    # the third opening never shuts inside the data: the second is the last whole one
    assert start == pytest.approx(33.025e-9, abs=1e-12)
    assert end == pytest.approx(35.525e-9, abs=1e-12)
    assert middle == pytest.approx(34.275e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        dtc_char.strobe_middle(t, v, 1.8, after=40e-9)


def test_a_strobe_open_at_the_crossing_leaves_no_window():
    t, v = strobe_wave([(13e-9, 15.5e-9), (56.9e-9, 62e-9)])
    keep = t <= 59.8e-9
    # opened at 56.925 ns (the middle of its 50 ps ramp), 3.075 ns before the crossing
    with pytest.raises(dtc_char.DtcError, match="open since 3.07 ns"):
        dtc_char.still_open(t[keep], v[keep], 1.8, 60e-9)
    # shut before the data end: no error
    dtc_char.still_open(t[t <= 30e-9], v[t <= 30e-9], 1.8, 40e-9)


def test_window_crossing_counts_from_the_window_start():
    assert dtc_char.window_crossing(FIRST + 3 * PERIOD + 14e-9) == pytest.approx(6e-9)
    assert dtc_char.window_crossing(FIRST + 3 * PERIOD - 2.5e-9) == pytest.approx(2.5e-9)


def test_slow_nodes_and_state_at_a_time():
    time = np.array([0.0, 1e-9, 2e-9])
    data = {"time": time, "xin": np.array([0.0, 0.1, 0.2]),
            "xdtc.vb": np.full(3, 1.4), "xdtc.inp": np.array([1.0, 1.2, 1.4]),
            "xdtc.inn": np.full(3, 1.4), "xdtc.d1": np.array([1.8, 0.9, 0.0]),
            "xdtc.d2": np.full(3, 1.8), "xbias.gb": np.full(3, 0.7),
            "xdtc.oa": np.full(3, 1.3), "xdtc.thq0": np.full(3, 1.8),
            "vibm#branch": np.full(3, 1e-5), "v(ref_dtc)": np.zeros(3)}
    state = dtc_char.state_at(data, 0.5e-9)
    assert set(state) == {"xin", "xdtc.vb", "xdtc.inp", "xdtc.inn", "xdtc.d1", "xdtc.d2",
                          "xbias.gb"}
    assert state["xdtc.inp"] == pytest.approx(1.1)
    assert state["xdtc.d1"] == pytest.approx(1.35)
    with pytest.raises(MeasureError):
        dtc_char.state_at(data, 3e-9)
    del data["xdtc.d2"]
    with pytest.raises(MeasureError):
        dtc_char.state_at(data, 0.5e-9)


# ---------------------------------------------------------------- the windowed deck
def test_window_deck_phase_state_codes_and_solver():
    start = FIRST + 3 * PERIOD + 14e-9
    state = {"xdtc.inp": 1.25, "xin": -0.2, "xbias.gb": 0.7}
    codes = [64, 0, 127]
    text = dtc_char.window_testbench(0.3, codes, 16, 0, 1.8, state, start)
    lines = text.splitlines()
    source = [line for line in lines if line.startswith("Vxo")][0]
    # the sine carries on from the strobe: 14 ns past a crossing is 252 degrees on
    phase = float(source.split()[-1].rstrip(")"))
    assert phase == pytest.approx(252.0, abs=1e-3)
    assert "v(xdtc.inp)=1.25" in text and "v(xin)=-0.2" in text
    # ge_bias feeds ib; the reset is released; bits start at the first code
    assert "XBIAS VDD 0 lo lo hi ib_out" in text and "Vrst rsts 0 DC 0" in text
    assert "Vth0 th0s 0 DC 1.8" in text and "Vth6 th6s 0 DC 0" in text
    assert "Vtrim4 trim4s 0 DC 1.8" in text and "Vtrim7 trim7s 0 DC 0" in text
    # one window a code, each written to its own file
    assert sum(line.startswith("tran ") for line in lines) == len(codes)
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == \
        ["win_000.txt", "win_001.txt", "win_002.txt"]
    # 64 -> 0 clears th3..th0; 0 -> 127 sets every code bit
    alters = [line for line in lines if line.startswith("alter")]
    assert alters[:4] == [f"alter Vth{i} = 0" for i in (3, 2, 1, 0)]
    assert len(alters) == 4 + 11
    assert f"reltol={dtc_char.RELTOL:g}" in text
    stop = float([line for line in lines if line.startswith("tran ")][0].split()[2])
    assert stop == pytest.approx(6e-9 + dtc_char.WINDOW_AFTER + 0.1e-9, rel=1e-3)


# ---------------------------------------------------------------- bench: which decks
class FakeCorner:
    vdd, seed, folder = 1.8, None, Path("/nonexistent")

    def __init__(self, name, first):
        self.name, self.first_sample = name, first


def test_full_sequence_where_windows_were_not_shown(monkeypatch):
    monkeypatch.setattr(dtc, "WINDOWED_CORNERS", ("tt",))
    assert not dtc.code_decks(FakeCorner("sf_cold", False), 0.5)
    assert dtc.code_decks(FakeCorner("tt", False), 0.3)
    assert dtc.code_decks(FakeCorner("tt", True), 0.5)
    # the first sample keeps one full-sequence deck, where a memory shows
    assert not dtc.code_decks(FakeCorner("tt", True), 0.3)


# ---------------------------------------------------------------- bench: extras
def test_trim_steps_known_answer():
    scales = np.array([1.000, 1.004, 1.500, 1.510, 2.400, 2.405]) * 1e-9
    out = dtc.trim_steps(scales)
    assert out["fs_least_trim_ns"] == pytest.approx(1.0)
    # 10 ps on 1.5 ns at the carry is the largest: 0.667 %
    assert out["trim_step_max_pct"] == pytest.approx(100 * 0.010 / 1.500)
    # a falling step counts by its size
    out = dtc.trim_steps(np.array([1.0, 0.98, 1.5, 1.501, 2.4, 2.401]) * 1e-9)
    assert out["trim_step_max_pct"] == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        dtc.trim_steps(np.array([1.0, np.nan, 1.5, 1.5, 2.4, 2.4]) * 1e-9)
    with pytest.raises(MeasureError):
        dtc.trim_steps(np.array([1.0, 1.0]) * 1e-9)


def test_extras_entry_point_runs_only_the_extras(monkeypatch, capsys):
    ran = []

    def job(name, out):
        def run(corner, folder):
            ran.append(name)
            return out
        return run
    monkeypatch.setattr(dtc, "middle_steps", job("steps", dict(fs_least_trim_ns=1.1,
                                                               trim_step_max_pct=0.6)))
    monkeypatch.setattr(dtc, "middle_inl", job("middle", dict(inl_1ns=30e-12)))
    monkeypatch.setattr(dtc, "low_swing", job("low", dict(range_ns=2.0)))
    monkeypatch.setattr(dtc, "high_swing", job("high", {}))
    monkeypatch.setattr(dtc, "corner_for", lambda args: FakeCorner("tt", True))
    dtc.main(["--extras"])
    out = capsys.readouterr().out.splitlines()
    assert sorted(ran) == ["middle", "steps"]
    assert out == ["fs_least_trim_ns = 1.1", "inl_1ns_ps = 30", "trim_step_max_pct = 0.6"]
    ran.clear()
    dtc.main([])
    out = capsys.readouterr().out
    assert sorted(ran) == ["high", "low"]
    # the signoff path prints no 0.4 V figure
    assert "trim_step" not in out and "inl_1ns" not in out


def test_signoff_path_prints_its_rows_and_the_0v3_figures(capsys):
    results = dict(range_ns=2.18, inl_0v5=27e-12, inl_0v3=30e-12, edges_missing_max_trim_0v3=0,
                   fs_least_rng0_0v3_ns=1.49, fs_least_rng1_0v3_ns=np.nan)
    assert dtc.print_figures(dtc.signoff_figures(results)) == 4
    out = capsys.readouterr().out.splitlines()
    assert out == ["range_ns = 2.18", "inl_ps = 30", "edges_missing_max_trim_0v3 = 0",
                   "fs_least_rng0_0v3_ns = 1.49"]


# ---------------------------------------------------------------- comparisons
def test_agreement_of_two_decks():
    first = np.array([0.1, 0.2, 0.3]) * 1e-9
    largest, rms, diff = dtc.agreement(first, first + np.array([0.5, -2.0, 1.0]) * 1e-12)
    assert largest == pytest.approx(2.0e-12)
    assert rms == pytest.approx(np.sqrt((0.25 + 4 + 1) / 3) * 1e-12)
    assert diff[1] == pytest.approx(-2.0e-12)
    with pytest.raises(MeasureError):
        dtc.agreement(first, np.array([0.1, np.nan, 0.3]) * 1e-9)
    with pytest.raises(MeasureError):
        dtc.agreement(first, first[:2])


def test_arguments_keep_the_runs_apart():
    assert dtc.arguments([]).extras is False and dtc.arguments([]).compare is None
    assert dtc.arguments(["--compare", "solver", "--reltol", "1e-5"]).reltol == 1e-5
    with pytest.raises(SystemExit):
        dtc.arguments(["--extras", "--compare", "window"])
