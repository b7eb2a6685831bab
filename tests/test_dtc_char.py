# ============================================================================
# test_dtc_char.py: tests of the DTC delay, INL and code helpers
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ge import dtc_char  # noqa: E402
from ge.measure import MeasureError  # noqa: E402

PERIOD = dtc_char.PERIOD
FIRST = dtc_char.FIRST_CROSSING


def square_wave(delays, vdd=1.8, step=5e-12, edge=40e-12):
    """A clock whose rising edges sit at the given delays after each crossing."""
    stop = FIRST + len(delays) * PERIOD
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for k, delay in enumerate(delays):
        rise = FIRST + k * PERIOD + delay
        fall = rise + 0.5 * PERIOD
        v += np.clip((t - rise) / edge, 0, 1) - np.clip((t - fall) / edge, 0, 1)
    return t, vdd * v


# ----------------------------------------------------------------------------
# edge delays
# ----------------------------------------------------------------------------
def test_edge_delays_known_values():
    delays = [0.5e-9, -0.8e-9, 1.6e-9, 0.0]
    t, v = square_wave(delays)
    got = dtc_char.edge_delays(t, v, 1.8, len(delays))
    # The 50% point of a 40 ps ramp lies 20 ps after its start.
    assert np.allclose(got, np.array(delays) + 20e-12, atol=0.5e-12)


def test_edge_delays_missing_edge_gives_nan():
    t, v = square_wave([0.2e-9, 0.2e-9, 0.2e-9])
    inside = (t > FIRST + PERIOD - 5e-9) & (t < FIRST + 2 * PERIOD - 5e-9)
    v[inside] = 0.0
    got = dtc_char.edge_delays(t, v, 1.8, 3)
    assert np.isnan(got[1]) and np.isfinite(got[0]) and np.isfinite(got[2])


def test_edge_delays_two_edges_in_a_cycle_fail():
    t, v = square_wave([0.2e-9, 0.2e-9])
    glitch = (t > FIRST + 3e-9) & (t < FIRST + 3.2e-9)
    v[glitch] = 0.0
    with pytest.raises(MeasureError):
        dtc_char.edge_delays(t, v, 1.8, 2)


def test_edge_delays_two_edges_give_nan_when_not_strict():
    t, v = square_wave([0.2e-9, 0.2e-9])
    glitch = (t > FIRST + 3e-9) & (t < FIRST + 3.2e-9)
    v[glitch] = 0.0
    got = dtc_char.edge_delays(t, v, 1.8, 2, strict=False)
    assert np.isnan(got[0]) and got[1] == pytest.approx(0.22e-9, abs=1e-12)


def test_edge_delays_short_waveform_fails():
    t, v = square_wave([0.2e-9, 0.2e-9])
    with pytest.raises(MeasureError):
        dtc_char.edge_delays(t, v, 1.8, 5)


def test_edge_delays_garbled_input_fails():
    t, v = square_wave([0.2e-9, 0.2e-9])
    v[10] = np.nan
    with pytest.raises(MeasureError):
        dtc_char.edge_delays(t, v, 1.8, 2)


# ----------------------------------------------------------------------------
# INL from the best line
# ----------------------------------------------------------------------------
def test_inl_of_line_plus_bow():
    codes = np.arange(128)
    x = (codes - 63.5) / 63.5
    bow = 10e-12 * (x ** 2)
    delays = 13e-12 * codes + bow
    inl, slope, _ = dtc_char.inl_best_line(codes, delays)
    # x^2 over [-1, 1] fitted by its mean 1/3 leaves 2/3 at the ends.
    assert inl == pytest.approx(10e-12 * 2 / 3, rel=0.02)
    assert slope == pytest.approx(13e-12, rel=1e-3)


def test_inl_independent_of_code_order():
    codes = np.array(dtc_char.accumulator_order())
    x = (codes - 63.5) / 63.5
    delays = 13e-12 * codes + 6e-12 * x ** 3
    shuffled, _, _ = dtc_char.inl_best_line(codes, delays)
    ordered, _, _ = dtc_char.inl_best_line(np.sort(codes), delays[np.argsort(codes)])
    assert shuffled == pytest.approx(ordered)


def test_inl_picks_worst_of_either_sign():
    codes = np.arange(128)
    for sign in (1, -1):
        delays = 13e-12 * codes
        delays[40] += sign * 30e-12
        inl, _, _ = dtc_char.inl_best_line(codes, delays)
        assert inl == pytest.approx(30e-12, rel=0.05)


def test_inl_missing_delay_fails():
    codes = np.arange(128)
    delays = 13e-12 * codes
    delays[5] = np.nan
    with pytest.raises(MeasureError):
        dtc_char.inl_best_line(codes, delays)


def test_inl_unequal_lengths_fail():
    with pytest.raises(MeasureError):
        dtc_char.inl_best_line(np.arange(10), np.zeros(9))


# ----------------------------------------------------------------------------
# full scale and codes
# ----------------------------------------------------------------------------
def test_full_scale_sign_and_size():
    codes = [0, 127, 64]
    delays = [-0.8e-9, 0.9e-9, 0.05e-9]
    assert dtc_char.full_scale(codes, delays) == pytest.approx(1.7e-9)
    assert dtc_char.full_scale([127, 0], [-0.8e-9, 0.9e-9]) == pytest.approx(-1.7e-9)


def test_full_scale_needs_both_ends():
    with pytest.raises(MeasureError):
        dtc_char.full_scale([0, 64], [0.0, 1e-9])
    with pytest.raises(MeasureError):
        dtc_char.full_scale([0, 127], [0.0, np.nan])


def test_code_bits_thermometer_and_binary():
    assert dtc_char.code_bits(0) == ([0] * 7, [0, 0, 0, 0])
    assert dtc_char.code_bits(64) == ([0, 0, 0, 1, 1, 1, 1], [0, 0, 0, 0])
    assert dtc_char.code_bits(127) == ([1] * 7, [1, 1, 1, 1])
    assert dtc_char.code_bits(21) == ([0, 0, 0, 0, 0, 0, 1], [0, 1, 0, 1])
    with pytest.raises(ValueError):
        dtc_char.code_bits(128)


def test_accumulator_order_visits_every_code_once():
    order = dtc_char.accumulator_order()
    assert sorted(order) == list(range(128))
    assert order[0] == 127 and order[1] == 127 - 47
    with pytest.raises(ValueError):
        dtc_char.accumulator_order(step=48)


def test_bit_levels_follow_schedule():
    levels = dtc_char.bit_levels([(64, 200, 1), (3, 1, 0)])
    assert levels["th0"] == [1, 0] and levels["th6"] == [0, 0]
    assert levels["bin0"] == [0, 1] and levels["bin1"] == [0, 1]
    assert levels["trim7"] == [1, 0] and levels["trim0"] == [0, 1]
    assert levels["rng"] == [1, 0]
    with pytest.raises(ValueError):
        dtc_char.bit_levels([(0, 256, 0)])


# ----------------------------------------------------------------------------
# trim interpolation
# ----------------------------------------------------------------------------
def test_interpolate_trim_known_line():
    settings = [(0, 0), (128, 0), (255, 0)]
    scales = [1.0e-9, 2.0e-9, 3.0e-9]
    assert dtc_char.interpolate_trim(settings, scales, 1.5e-9) == (64, 0)
    assert dtc_char.interpolate_trim(settings, scales, 2.5e-9) == (192, 0)


def test_interpolate_trim_prefers_first_range_that_brackets():
    settings = [(0, 0), (255, 0), (0, 1), (255, 1)]
    scales = [1.2e-9, 3.0e-9, 0.3e-9, 1.5e-9]
    assert dtc_char.interpolate_trim(settings, scales, 1.0e-9) == (int(round(255 * 0.7 / 1.2)), 1)
    assert dtc_char.interpolate_trim(settings, scales, 1.2e-9)[1] == 0
    # settings given in either order of trim
    assert dtc_char.interpolate_trim(settings[::-1], scales[::-1], 2.1e-9) == (128, 0)


def test_interpolate_trim_out_of_reach_gives_nearest():
    settings = [(0, 0), (255, 0)]
    assert dtc_char.interpolate_trim(settings, [1.2e-9, 3.0e-9], 0.5e-9) == (0, 0)
    assert dtc_char.interpolate_trim(settings, [1.2e-9, np.nan], 5e-9) == (0, 0)


def test_interpolate_trim_falling_or_missing_fails():
    with pytest.raises(dtc_char.DtcError):
        dtc_char.interpolate_trim([(0, 0), (255, 0)], [3e-9, 1e-9], 2e-9)
    with pytest.raises(dtc_char.DtcError):
        dtc_char.interpolate_trim([(0, 0), (255, 0)], [np.nan, np.nan], 2e-9)
    with pytest.raises(ValueError):
        dtc_char.interpolate_trim([(0, 0)], [1e-9, 2e-9], 1e-9)


# ----------------------------------------------------------------------------
# bench text
# ----------------------------------------------------------------------------
def test_testbench_trough_start_and_bias_probe():
    text = dtc_char.testbench(0.4, [(64, 128, 0)] * 3, 1.8, "w.txt", trough=True)
    source = [line for line in text.splitlines() if line.startswith("Vxo")][0]
    fields = source.replace("SIN(", "").replace(")", "").split()
    # held at the trough until a quarter period before the first crossing
    assert float(fields[6]) == pytest.approx(FIRST - PERIOD / 4)
    assert float(fields[8]) == -90
    assert "Vibm ib_out ib 0" in text and "i(Vibm)" in text and "Iib" not in text


def test_every_deck_has_ge_bias_and_the_honest_tolerance():
    text = dtc_char.testbench(0.3, [(0, 0, 0)] * 2, 1.8, "w.txt")
    assert "XBIAS VDD 0 lo lo hi ib_out" in text and "Vibm ib_out ib 0" in text
    # no current source anywhere in place of ge_bias
    assert not [line for line in text.splitlines() if line[:1].upper() == "I"]
    assert "SIN(0 0.3 50meg 0 0 -5)" in text
    assert f".option method=trap klu reltol={dtc_char.RELTOL:g}" in text
    assert dtc_char.RELTOL <= 1e-4
    assert f" {dtc_char.MAX_STEP * 1e12:g}p" in text and dtc_char.MAX_STEP <= 100e-12
    with pytest.raises(TypeError):
        dtc_char.testbench(0.3, [(0, 0, 0)] * 2, 1.8, "w.txt", ib=10e-6)
    with pytest.raises(ValueError):
        dtc_char.solver_line(1e-2)


# ----------------------------------------------------------------------------
# trim search
# ----------------------------------------------------------------------------
def test_bracket_known_pairs_and_sides():
    trims = [10, 12, 14, 16]
    scales = [1.00e-9, 1.01e-9, 1.02e-9, 1.03e-9]
    assert dtc_char.bracket(trims, scales, 1.015e-9) == (1, 2)
    assert dtc_char.bracket(trims, scales, 0.99e-9) == "low"
    assert dtc_char.bracket(trims, scales, 1.04e-9) == "high"
    # a lost edge splits no pair: 12 and 16 bracket across it
    assert dtc_char.bracket(trims, [1.00e-9, 1.01e-9, np.nan, 1.03e-9], 1.02e-9) == (1, 3)


def test_bracket_garbled_input_fails():
    with pytest.raises(ValueError):
        dtc_char.bracket([12, 10], [1e-9, 2e-9], 1.5e-9)
    with pytest.raises(ValueError):
        dtc_char.bracket([10, 12], [1e-9], 1.5e-9)
    with pytest.raises(dtc_char.DtcError):
        dtc_char.bracket([10, 12], [np.nan, np.nan], 1.5e-9)


def test_fine_trims_stay_inside_the_codes():
    assert dtc_char.fine_trims(100, 5, 2) == [96, 98, 100, 102, 104]
    assert dtc_char.fine_trims(1, 5, 2) == [0, 2, 4, 6, 8]
    assert dtc_char.fine_trims(255, 5, 2) == [247, 249, 251, 253, 255]
    assert dtc_char.fine_trims(100, 5, 4) == [92, 96, 100, 104, 108]


def fake_dtc(monkeypatch, calls, scale):
    """sweep_full_scale from scale(trim, rng), recording each run's settings and reltol."""
    def sweep(corner, amplitude, settings, folder=None, name="sweep", settle=1, info=None,
              reltol=dtc_char.RELTOL, max_step=dtc_char.MAX_STEP):
        calls.append((name, [t for t, _ in settings], [r for _, r in settings], reltol,
                      max_step))
        if info is not None:
            info["ib"] = 10e-6
        return np.array([scale(t, r) for t, r in settings]), None
    monkeypatch.setattr(dtc_char, "sweep_full_scale", sweep)


def curved(t, r):
    """rng 0: 1.1 to 2.4 ns, bowed so that the coarse estimate is a few trims off;
    rng 1: 0.55 to 1.25 ns, straight."""
    x = t / 255
    return (1.1e-9 + 1.6e-9 * x - 0.3e-9 * x * x) if r == 0 else 0.55e-9 + 0.7e-9 * x


def test_find_trim_brackets_its_target_between_two_read_trims(monkeypatch):
    calls = []
    fake_dtc(monkeypatch, calls, curved)
    target = 1.276e-9
    out = dtc_char.find_trim(None, target, 0.3)
    (t_a, s_a), (t_b, s_b) = out["bracket"]
    assert out["rng"] == 0
    assert t_b - t_a == dtc_char.FINE_SPACING and s_a <= target <= s_b
    assert t_a <= out["trim"] <= t_b
    # the kept trim's full scale within half a trim step of the target
    step = curved(out["trim"] + 1, 0) - curved(out["trim"], 0)
    assert abs(curved(out["trim"], 0) - target) <= 0.5 * step + 1e-15
    assert out["full_scale_s"] == pytest.approx(curved(out["trim"], 0), rel=1e-3)
    # both bracketing trims were read by fine passes; every pass, coarse or
    # fine, at the decks' tolerance and step
    fine = [c for c in calls if c[0].startswith("trim_fine")]
    assert fine and all(c[3] == dtc_char.FINE_RELTOL for c in fine)
    assert all(c[3] == dtc_char.RELTOL and c[4] == dtc_char.MAX_STEP for c in calls)
    read = {t for c in fine for t in c[1]}
    assert {t_a, t_b} <= read


def test_find_trim_widens_its_fine_pass_until_it_brackets(monkeypatch):
    calls = []
    # steep bow: the coarse interpolation lands well past the target
    fake_dtc(monkeypatch, calls, lambda t, r: 1.0e-9 + 2.0e-9 * (t / 255) ** 3)
    target = 1.0e-9 + 2.0e-9 * (100 / 255) ** 3
    out = dtc_char.find_trim(None, target, 0.4, rng=0)
    (t_a, s_a), (t_b, s_b) = out["bracket"]
    assert s_a <= target <= s_b and t_a <= 100 <= t_b
    assert len([c for c in calls if c[0].startswith("trim_fine")]) >= 2


def test_find_trim_switches_range_below_the_first(monkeypatch):
    calls = []
    fake_dtc(monkeypatch, calls, curved)
    out = dtc_char.find_trim(None, 1.0e-9, 0.4)
    assert out["rng"] == 1
    (_, s_a), (_, s_b) = out["bracket"]
    assert s_a <= 1.0e-9 <= s_b
    assert [c[0] for c in calls][:2] == ["trim_coarse0", "trim_coarse1"]


def test_find_trim_target_outside_every_range_fails(monkeypatch):
    fake_dtc(monkeypatch, [], curved)
    with pytest.raises(dtc_char.DtcError):
        dtc_char.find_trim(None, 3.0e-9, 0.4)
    with pytest.raises(dtc_char.DtcError):
        dtc_char.find_trim(None, 0.4e-9, 0.4)
    # one range asked for, and the target beyond it
    with pytest.raises(dtc_char.DtcError):
        dtc_char.find_trim(None, 1.0e-9, 0.4, rng=0)


def test_find_trim_target_just_past_the_last_trim_fails_after_fine_passes(monkeypatch):
    # within the coarse scatter of trim 255's reading, yet beyond it
    calls = []
    fake_dtc(monkeypatch, calls, curved)
    with pytest.raises(dtc_char.DtcError):
        dtc_char.find_trim(None, curved(255, 0) * 1.01, 0.4, rng=0)
    assert any(c[0].startswith("trim_fine") and 255 in c[1] for c in calls)


def test_decks_carry_a_given_tolerance_and_step():
    text = dtc_char.testbench(0.4, [(0, 0, 0)] * 2, 1.8, "w.txt", reltol=1e-5, max_step=50e-12)
    assert ".option method=trap klu reltol=1e-05" in text
    assert text.split(".tran ")[1].split()[3] == "50p"
