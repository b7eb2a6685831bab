# ============================================================================
# test_vco_char.py: known answers for the oscillator measurements
# ============================================================================
import numpy as np
import pytest

from ge import measure, vco_char


def clock(freq, share, stop=60e-9, points=120001, vdd=1.8):
    t = np.linspace(0.0, stop, points)
    phase = (t * freq) % 1.0
    v = np.where(phase < share, vdd, 0.0)
    v = np.convolve(v, np.ones(5) / 5, mode="same")
    return t, v


def test_window_figures_known_frequency_and_duty():
    t, v = clock(800e6, 0.46)
    rows = vco_char.window_figures(t, v, 1.8, [(10e-9, 30e-9), (30e-9, 55e-9)])
    for row in rows:
        assert row["freq"] == pytest.approx(800e6, rel=1e-3)
        assert row["duty"] == pytest.approx(0.46, abs=0.005)


def test_window_figures_duty_is_not_inverted():
    t, v = clock(600e6, 0.30)
    row = vco_char.window_figures(t, v, 1.8, [(5e-9, 55e-9)])[0]
    assert row["duty"] == pytest.approx(0.30, abs=0.005)


def test_window_figures_power_sign_and_size():
    t, v = clock(1e9, 0.5)
    ivco = np.full_like(t, -2e-3)   # ngspice: a source delivering 2 mA reads -2 mA
    ibuf = np.full_like(t, -1e-3)
    row = vco_char.window_figures(t, v, 1.8, [(5e-9, 50e-9)], ivco, ibuf)[0]
    assert row["p_vco"] == pytest.approx(3.6e-3, rel=1e-3)
    assert row["p_buf"] == pytest.approx(1.8e-3, rel=1e-3)


def test_window_figures_fail_without_edges():
    t = np.linspace(0, 50e-9, 1001)
    with pytest.raises(measure.MeasureError):
        vco_char.window_figures(t, np.zeros_like(t), 1.8, [(5e-9, 50e-9)])
    t, v = clock(1e9, 0.5)
    with pytest.raises(measure.MeasureError):
        vco_char.window_figures(t, v[:-1], 1.8, [(5e-9, 50e-9)])
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(measure.MeasureError):
        vco_char.window_figures(t, v, 1.8, [(5e-9, 50e-9)])


def test_overlaps_known_answer():
    # band 0 spans 900..1200, band 1 spans 700..950: overlap 50 of 250
    share = vco_char.overlaps({0: (900e6, 1200e6), 1: (700e6, 950e6)})
    assert share[0] == pytest.approx(0.2)
    # a gap is negative
    share = vco_char.overlaps({0: (1000e6, 1200e6), 1: (700e6, 950e6)})
    assert share[0] == pytest.approx(-0.2)


def test_overlaps_reject_bad_input():
    with pytest.raises(ValueError):
        vco_char.overlaps({0: (900e6, 1200e6)})
    with pytest.raises(ValueError):
        vco_char.overlaps({0: (1200e6, 900e6), 1: (700e6, 950e6)})
    with pytest.raises(ValueError):
        vco_char.overlaps({0: (900e6, 1200e6), 2: (700e6, 950e6)})


def test_worst_duty_both_orders():
    assert vco_char.worst_duty([0.49, 0.52]) == pytest.approx(0.52)
    assert vco_char.worst_duty([0.52, 0.49]) == pytest.approx(0.52)
    assert vco_char.worst_duty([0.47, 0.51]) == pytest.approx(0.47)
    assert vco_char.worst_duty([0.51, 0.47]) == pytest.approx(0.47)


def test_worst_duty_rejects_garbage():
    for bad in ([], [float("nan")], [49.0], [0.0]):
        with pytest.raises(ValueError):
            vco_char.worst_duty(bad)


def test_vctrl_for_known_answer():
    v = vco_char.vctrl_for(900e6, [0.45, 0.85, 1.25], [800e6, 900e6, 1000e6])
    assert v == pytest.approx(0.85)
    v = vco_char.vctrl_for(950e6, [0.45, 0.85, 1.25], [800e6, 900e6, 1000e6])
    assert v == pytest.approx(1.05)


def test_vctrl_for_rejects_bad_input():
    with pytest.raises(ValueError):
        vco_char.vctrl_for(1.1e9, [0.45, 1.25], [800e6, 1000e6])
    with pytest.raises(ValueError):
        vco_char.vctrl_for(900e6, [0.45, 1.25], [1000e6, 800e6])
    with pytest.raises(ValueError):
        vco_char.vctrl_for(900e6, [0.45], [800e6])


def test_pick_band_nearest_mid_range():
    vc = [0.45, 0.85, 1.25]
    curves = {3: (vc, [850e6, 950e6, 1050e6]),   # 990 MHz at 1.01 V
              4: (vc, [800e6, 900e6, 1000e6])}   # 990 MHz at 1.21 V
    assert vco_char.pick_band(curves, 990e6)[0] == 3
    curves = {4: curves[4], 3: curves[3]}
    assert vco_char.pick_band(curves, 990e6)[0] == 3
    band, v = vco_char.pick_band(curves, 990e6)
    assert v == pytest.approx(1.01)
    with pytest.raises(ValueError):
        vco_char.pick_band(curves, 2e9)


def test_staircase_windows_follow_the_steps():
    pwl, windows, stop = vco_char.staircase([0.45, 1.25], start_ns=10, measure_ns=10)
    assert windows[0] == pytest.approx((10e-9, 20e-9))
    assert windows[1] == pytest.approx((20e-9 + vco_char.SETTLE_NS * 1e-9, stop))
    assert pwl.startswith("PWL(") and "1.2500" in pwl


def test_staircase_per_step_settle_and_measure():
    pwl, windows, stop = vco_char.staircase([1.25, 1.25], start_ns=40, measure_ns=[8, 8],
                                            settle_ns=[0, 0])
    assert windows[0] == pytest.approx((40e-9, 48e-9))
    assert windows[1] == pytest.approx((48e-9, 56e-9))
    assert stop == pytest.approx(56e-9)
    with pytest.raises(ValueError):
        vco_char.staircase([0.45, 1.25], measure_ns=[8, 8, 8])


def test_window_figures_trim_mean_and_end():
    t, v = clock(800e6, 0.5)
    trim = 0.5 + t * 1e7            # 0.5 V rising 10 mV/ns
    row = vco_char.window_figures(t, v, 1.8, [(10e-9, 30e-9)], vtrim=trim)[0]
    assert row["vtrim"] == pytest.approx(0.7, abs=2e-3)
    assert row["vtrim_end"] == pytest.approx(0.8, abs=2e-3)


def fake_bands(monkeypatch, calls):
    """Bands 1 GHz at mid-range, 60 MHz lower a code, K_vco 250 MHz/V."""
    def freq(band, v):
        return 1e9 - 60e6 * band + 250e6 * (v - 0.85)

    def sweep(corner, band, vctrl_list, *args, **kwargs):
        calls.append((band, tuple(vctrl_list)))
        extra = {"div_delay": 290e-12} if kwargs.get("div_delay") else {}
        return [{"freq": freq(band, v), **extra} for v in vctrl_list]
    monkeypatch.setattr(vco_char, "sweep", sweep)
    monkeypatch.setattr(vco_char, "_corner", lambda corner, folder: corner)
    return freq


def test_find_band_returns_the_chosen_curve(monkeypatch):
    calls = []
    freq = fake_bands(monkeypatch, calls)
    corner = type("C", (), {"vdd": 1.8})()
    out = vco_char.find_band(corner, 800e6)
    # 800 MHz: band 3 at 0.85 - 20/250 = 0.77 V, band 4 at 1.01 V; band 3 is nearer mid
    assert out["band"] == 3
    assert out["vctrl"] == pytest.approx(0.77, abs=1e-6)
    assert out["kvco_hz_per_v"] == pytest.approx(250e6, rel=1e-6)
    assert out["curve_v"] == pytest.approx([0.45, 0.85, 1.25])
    assert out["curve_f"] == pytest.approx([freq(3, v) for v in (0.45, 0.85, 1.25)])
    assert abs(out["freq"] / 800e6 - 1) <= 0.005
    assert out["div_delay"] == pytest.approx(290e-12)


def divided(t, clk_period, count, delay, vdd=1.8, first=0.7e-9):
    """A divider wave: a power-up edge at `first`, then an edge `delay` after every count-th clock edge."""
    edges = [first] + [k * count * clk_period + delay for k in range(1, int(t[-1] / (count * clk_period)) + 1)]
    v = np.zeros_like(t)
    for e in edges:
        v[(t >= e) & (t < e + 2e-9)] = vdd
    return v


def test_divider_delay_leaves_out_the_power_up_edge():
    t = np.arange(0, 60e-9, 1e-12)
    clk = np.where((t % 1e-9) < 0.5e-9, 1.8, 0.0)     # rising edges at whole ns
    div = divided(t, 1e-9, 19, 290e-12)
    assert vco_char.divider_delay(t, clk, div, 1.8) == pytest.approx(290e-12, abs=3e-12)
    # a later delay is read as later: a factor of two shows
    div2 = divided(t, 1e-9, 19, 580e-12)
    assert vco_char.divider_delay(t, clk, div2, 1.8) == pytest.approx(580e-12, abs=3e-12)


def test_divider_delay_none_without_a_whole_count():
    t = np.arange(0, 15e-9, 1e-12)
    clk = np.where((t % 1e-9) < 0.5e-9, 1.8, 0.0)
    assert vco_char.divider_delay(t, clk, divided(t, 1e-9, 19, 290e-12), 1.8) is None


def test_find_band_fails_out_of_range(monkeypatch):
    fake_bands(monkeypatch, [])
    corner = type("C", (), {"vdd": 1.8})()
    with pytest.raises(ValueError):
        vco_char.find_band(corner, 3e9)


def test_step_for_known_answers():
    assert vco_char.step_for(1e9) == 19.0          # 1e12 / (50 * 1.02e9) = 19.6
    assert vco_char.step_for(1.8e9) == 10.0        # 10.9
    assert vco_char.step_for(300e6) == vco_char.STEP_PS
    with pytest.raises(ValueError):
        vco_char.step_for(0.0)


def test_next_probes_thirds_then_estimate():
    # nothing measured: the interval's thirds
    assert vco_char.next_probes(0, 15, {}, 800e6) == [5, 10]
    # bands 12% apart: 1.2 GHz at band 0; 800 MHz lies between bands 3 and 4
    geo = {b: 1.2e9 * 0.88 ** b for b in (5, 10)}
    assert vco_char.next_probes(0, 5, geo, 800e6) == [3, 4]
    # the estimate stays strictly inside the interval, in either order of measuring
    assert vco_char.next_probes(0, 5, {10: geo[10], 5: geo[5]}, 800e6) == [3, 4]
    assert vco_char.next_probes(0, 5, geo, 2e9) == [1, 2]
    # two or fewer inner bands: all of them
    assert vco_char.next_probes(3, 6, geo, 800e6) == [4, 5]
    assert vco_char.next_probes(3, 4, geo, 800e6) == []


def test_find_band_narrows_two_bands_a_round(monkeypatch):
    calls = []
    fake_bands(monkeypatch, calls)
    corner = type("C", (), {"vdd": 1.8})()
    out = vco_char.find_band(corner, 800e6)
    mids = [c for c in calls if c[1] == (0.85,)]
    # bands 5 and 10, then 3 and 4: four runs in two rounds, not four rounds
    assert sorted(b for b, _ in mids[:2]) == [5, 10]
    assert sorted(b for b, _ in mids[2:4]) == [3, 4]
    assert len(mids) == 4 and out["band"] == 3


@pytest.mark.parametrize("target", [1.05e9, 930e6, 700e6, 250e6, 120e6])
def test_find_band_picks_the_same_pair_as_a_plain_bisection(monkeypatch, target):
    calls = []
    freq = fake_bands(monkeypatch, calls)
    corner = type("C", (), {"vdd": 1.8})()
    lo, hi = 0, vco_char.BANDS - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        lo, hi = (mid, hi) if freq(mid, 0.85) > target else (lo, mid)
    out = vco_char.find_band(corner, target)
    # each band end in its own run from DC, never a staircase step
    assert all(len(v) == 1 for _, v in calls)
    low = {b for b, v in calls if v == (vco_char.VCTRL_LOW,)}
    high = {b for b, v in calls if v == (vco_char.VCTRL_HIGH,)}
    assert low == high == {lo, hi} and out["band"] in (lo, hi)


def test_vctrl_search_secant_steps_and_tolerance(monkeypatch):
    calls, said = [], []
    freq = fake_bands(monkeypatch, calls)
    corner = type("C", (), {"vdd": 1.8})()
    # a first slope guess twice the true 250 MHz/V: the secant takes over
    rows = vco_char.vctrl_search(corner, 3, 800e6, 0.6, 500e6, tolerance=1e-4,
                                 progress=said.append)
    assert abs(rows[-1]["freq"] / 800e6 - 1) <= 1e-4
    assert rows[-1]["vctrl"] == pytest.approx(0.77, abs=1e-4)
    assert rows[0]["vctrl"] == 0.6 and rows[0]["freq"] == pytest.approx(freq(3, 0.6))
    assert len(said) == len(rows) == len(calls) and "band 3" in said[0]
    # too few runs for the tolerance: fails, never returns the last point
    with pytest.raises(vco_char.SimError):
        vco_char.vctrl_search(corner, 3, 800e6, 0.45, 50e6, tolerance=1e-6, runs=2)


# ----------------------------------------------------------------------------
# band chains
# ----------------------------------------------------------------------------
def test_chain_step_known_answers():
    assert vco_char.chain_step(1e9) == 19.0           # 1e12 / (50 * 1.02e9) = 19.6
    assert vco_char.chain_step(300e6) == 65.0         # 65.4: no 20 ps cap
    with pytest.raises(ValueError):
        vco_char.chain_step(-1.0)


def test_chain_windows_skip_the_edges_after_each_switch():
    # band A: edges every 1 ns from 8.5 ns; switch at 13.2 ns; band B every 2 ns
    a = 8.5e-9 + 1e-9 * np.arange(5)                  # 8.5 .. 12.5
    b = 13.4e-9 + 2e-9 * np.arange(6)                 # 13.4 .. 23.4
    rises = np.concatenate([[5e-9, 6e-9, 7e-9], a, b])
    windows = vco_char.chain_windows(rises, [13.2e-9, 23.5e-9], skip=2, periods=3,
                                     start_s=8e-9)
    # band A from its first edge after the start; band B from its third edge after the switch
    assert windows[0] == pytest.approx((8.5e-9, 12.5e-9), abs=1e-12)
    assert windows[1] == pytest.approx((17.4e-9, 23.4e-9), abs=1e-12)


def test_chain_windows_fail_on_too_few_edges_or_switches_out_of_order():
    rises = 8.5e-9 + 1e-9 * np.arange(10)
    with pytest.raises(measure.MeasureError):
        vco_char.chain_windows(rises, [11.0e-9], skip=2, periods=3, start_s=8e-9)
    with pytest.raises(measure.MeasureError):
        vco_char.chain_windows(rises, [14e-9, 12e-9], skip=0, periods=2, start_s=8e-9)


def test_chain_frequency_of_a_stepped_clock():
    # 800 MHz then 500 MHz, switched at 30 ns: each window reads its own frequency
    t = np.linspace(0.0, 70e-9, 280001)
    phase = np.where(t < 30e-9, t * 800e6, 30e-9 * 800e6 + (t - 30e-9) * 500e6)
    v = np.where(phase % 1.0 < 0.5, 1.8, 0.0)
    rises = measure.crossings(t, v, 0.9, "rise")
    windows = vco_char.chain_windows(rises, [30e-9, 70e-9], skip=2, periods=3, start_s=8e-9)
    rows = vco_char.window_figures(t, v, 1.8, windows)
    assert rows[0]["freq"] == pytest.approx(800e6, rel=1e-4)
    assert rows[1]["freq"] == pytest.approx(500e6, rel=1e-4)


def test_chain_control_counts_edges_and_flips_only_changed_bits():
    lines = vco_char.chain_control([3, 4], 1.8, skip=2, periods=3, start_ns=8.0)
    text = "\n".join(lines)
    # first band: periods + 1 edges after the start; the next: skip more
    assert "while cnt < 4" in text and "while cnt < 6" in text
    # 3 = 0011 to 4 = 0100: bits 2 set, 1 and 0 cleared, 3 untouched
    alters = [ln for ln in lines if ln.startswith("alter")]
    assert alters == ["alter vbnd2 dc=1.8", "alter vbnd1 dc=0", "alter vbnd0 dc=0"]
    assert "print chain_sw0" in text and "print chain_sw1" in text


def test_chain_deck_rejects_bad_bands():
    corner = type("C", (), {"vdd": 1.8})()
    with pytest.raises(ValueError):
        vco_char.chain_deck(corner, [3, 16], 0.45)
    with pytest.raises(ValueError):
        vco_char.chain_deck(corner, [], 0.45)


def test_chain_reruns_finer_when_a_band_is_too_fast(monkeypatch):
    steps = []

    def once(cor, bands, vctrl, folder, step, vtrim):
        steps.append(step)
        return [{"freq": 1.2e9}, {"freq": 1.0e9}]
    monkeypatch.setattr(vco_char, "_chain_once", once)
    monkeypatch.setattr(vco_char, "_corner", lambda corner, folder: corner)
    corner = type("C", (), {"vdd": 1.8, "folder": "."})()
    vco_char.chain(corner, [0, 1], 1.25, ".", 20.0)
    # 1.2 GHz at 20 ps is 42 a cycle: again at 1e12 / (50 * 1.02 * 1.2e9) = 16.3 -> 16 ps
    assert steps == [20.0, 16.0]
