# ============================================================================
# test_duty_plan.py: the duty bench's choice of vctrl and its short runs
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402
from ge import vco_char  # noqa: E402
from ge.spice import SimError  # noqa: E402

LOW, HIGH = 0.45, 1.25


def fake_ends(monkeypatch, curves, calls):
    """tune_freqs from {band: {vctrl: freq}} (or one curve for every band)."""
    def tune_freqs(corner, label, band, vctrl_list):
        calls.append((band, tuple(vctrl_list)))
        curve = curves[band] if band in curves else curves
        return [curve[v] for v in vctrl_list]
    monkeypatch.setattr(duty, "tune_freqs", tune_freqs)


def test_plan_holds_only_within_tolerance_of_the_target():
    # within 1% either side
    assert duty.plan_holds(1009e6, 1000e6) and duty.plan_holds(991e6, 1000e6)
    assert duty.plan_holds(605e6, 600e6) and duty.plan_holds(595e6, 600e6)
    assert not duty.plan_holds(1011e6, 1000e6)
    assert not duty.plan_holds(989e6, 1000e6)
    # a band end beyond the row's range does not count: above 1000, below 600 MHz
    assert not duty.plan_holds(1075e6, 1000e6)
    assert not duty.plan_holds(1190e6, 1000e6)
    assert not duty.plan_holds(570e6, 600e6)
    assert not duty.plan_holds(420e6, 600e6)


def test_plan_holds_garbled_frequency_fails():
    for freq in (np.nan, 0.0, -1e9):
        with pytest.raises(ValueError):
            duty.plan_holds(freq, 1000e6)


def test_step_is_fifty_a_cycle_above_the_target_and_30_ps_at_most():
    assert duty.duty_step_ps(duty.STEP_MARGIN * 600e6) == 30.0
    assert duty.duty_step_ps(duty.STEP_MARGIN * 1074e6) == 17.0
    assert duty.duty_step_ps(duty.STEP_MARGIN * 1331e6) == 14.0
    assert duty.duty_step_ps(duty.STEP_MARGIN * 1000e6) == 19.0
    for target in (600e6, 1000e6):
        step = duty.duty_step_ps(duty.STEP_MARGIN * target)
        # 50 steps a cycle hold up to 5% above the target
        assert 1.05 * target * 50 * step * 1e-12 <= 1.0


def test_every_corner_plans_a_band_inside_the_range():
    for name, cases in duty.PLAN.items():
        assert set(cases) == {"low_band", "high_band"}, name
        low, high = cases["low_band"], cases["high_band"]
        # the slowest band reaching 600 MHz is slower than the fastest reaching 1000 MHz
        assert 0 <= high[0] < low[0] < vco_char.BANDS, name
        for band, vctrl, freq, slope in (low, high):
            assert LOW <= vctrl <= HIGH and slope > 0, name
        # planned near the targets (the chord, 1.2% low for mismatch)
        assert abs(low[2] / 600e6 - 1) < 0.02 and abs(high[2] / 1000e6 - 1) < 0.02, name


def settled_fake(runs, freq_at):
    def settled(corner, label, band, vctrl, vtrim, freq):
        runs.append((label, band, vctrl, freq, vtrim))
        return {"freq": freq_at(band, vctrl), "duty": 0.5, "drift": 0.0, "vtrim_start": vtrim,
                "vtrim_end": 0.8, "vctrl": vctrl}
    return settled


def corner_named(name):
    return type("C", (), {"name": name})()


# a plan of one's own: band 3 at 0.7 V for 1000 MHz, 300 MHz/V; band 12 at 1.1 V for 600 MHz
OWN_PLAN = {"xx": {"high_band": (3, 0.7, 1000e6, 300e6), "low_band": (12, 1.1, 600e6, 200e6)}}
OWN_TRIM = {"xx": {"high_band": 0.9, "low_band": 0.85}}


@pytest.fixture
def own_plan(monkeypatch):
    monkeypatch.setattr(duty, "PLAN", OWN_PLAN)
    monkeypatch.setattr(duty, "VTRIM_START", OWN_TRIM)
    return corner_named("xx")


@pytest.mark.parametrize("label,target,freq", [("high_band", 1000e6, 1008e6),
                                                ("high_band", 1000e6, 992e6),
                                                ("low_band", 600e6, 604e6)])
def test_plan_within_tolerance_runs_once_on_the_planned_band(monkeypatch, own_plan, label,
                                                            target, freq):
    runs, calls = [], []
    monkeypatch.setattr(duty, "settled_duty", settled_fake(runs, lambda b, v: freq))
    fake_ends(monkeypatch, {LOW: 860e6, HIGH: 1070e6}, calls)
    row = duty.band_duty(own_plan, label, target)
    band, vctrl, _, _ = OWN_PLAN["xx"][label]
    assert calls == [] and row["freq"] == freq and row["band"] == band
    assert runs == [(label, band, vctrl, duty.STEP_MARGIN * target, OWN_TRIM["xx"][label])]


@pytest.mark.parametrize("first", [1045e6, 955e6])
def test_plan_missing_takes_one_secant_step(monkeypatch, own_plan, first):
    runs, calls = [], []
    monkeypatch.setattr(duty, "settled_duty",
                        settled_fake(runs, lambda b, v: first if v == 0.7 else 1003e6))
    fake_ends(monkeypatch, {LOW: 860e6, HIGH: 1070e6}, calls)
    row = duty.band_duty(own_plan, "high_band", 1000e6)
    assert calls == [] and len(runs) == 2 and row["freq"] == 1003e6
    # the second run sits on the planned slope and starts from the first's trim
    assert runs[1][2] == pytest.approx(0.7 + (1000e6 - first) / 300e6)
    assert runs[1][4] == 0.8 and runs[1][1] == 3


def test_a_run_above_1000_mhz_at_the_band_floor_does_not_count(monkeypatch, own_plan):
    # the plan and its secant steps (down to 0.45 V) all run at 1062 MHz, above the
    # range: the band is tuned, its floor lies above 1000 MHz, so the next slower band
    # is tuned and run
    runs, calls = [], []
    curves = {3: {LOW: 1062e6, HIGH: 1379e6}, 4: {LOW: 900e6, HIGH: 1220e6}}
    monkeypatch.setattr(duty, "settled_duty",
                        settled_fake(runs, lambda b, v: 1062e6 if b == 3 else 1001e6))
    fake_ends(monkeypatch, curves, calls)
    row = duty.band_duty(own_plan, "high_band", 1000e6)
    assert [r[1:3] for r in runs[:3]] == [(3, 0.7), (3, pytest.approx(0.7 - 62 / 300)),
                                          (3, LOW)]
    assert calls == [(3, (LOW, HIGH)), (4, (LOW, HIGH))]
    assert row["band"] == 4 and row["freq"] == 1001e6
    assert runs[3][1] == 4 and runs[3][2] == pytest.approx(LOW + 100 / 320 * 0.8)


def test_a_run_below_600_mhz_at_the_band_top_does_not_count(monkeypatch, own_plan):
    # band 12 tops out at 570 MHz in this sample: the next faster band, 11, is run
    runs, calls = [], []
    curves = {12: {LOW: 420e6, HIGH: 570e6}, 11: {LOW: 450e6, HIGH: 650e6}}
    monkeypatch.setattr(duty, "settled_duty",
                        settled_fake(runs, lambda b, v: 570e6 if b == 12 else 598e6))
    fake_ends(monkeypatch, curves, calls)
    row = duty.band_duty(own_plan, "low_band", 600e6)
    assert [r[1:3] for r in runs[:2]] == [(12, 1.1), (12, HIGH)]
    assert calls == [(12, (LOW, HIGH)), (11, (LOW, HIGH))]
    assert row["band"] == 11 and row["freq"] == 598e6
    assert runs[2][2] == pytest.approx(LOW + 150 / 200 * 0.8)


def test_no_band_within_tolerance_fails(monkeypatch, own_plan):
    # every band runs above 1000 MHz, even at its floor: no run counts, the bench fails
    runs, calls = [], []
    monkeypatch.setattr(duty, "settled_duty", settled_fake(runs, lambda b, v: 1062e6))
    fake_ends(monkeypatch, {LOW: 1062e6, HIGH: 1379e6}, calls)
    with pytest.raises(SimError):
        duty.band_duty(own_plan, "high_band", 1000e6)
    assert all(abs(r[3] / 1000e6 - 1) < 0.05 for r in runs)


def test_third_run_takes_the_secant_through_the_first_two(monkeypatch, own_plan):
    # 960 MHz at the plan, 980 MHz a planned-slope step on: the curve is flatter than
    # planned, so the third run takes the secant of the two (150 MHz/V)
    runs, calls = [], []
    v2 = 0.7 + 40 / 300
    def freq_at(b, v):
        if v == pytest.approx(0.7):
            return 960e6
        return 980e6 if v == pytest.approx(v2) else 1001e6
    monkeypatch.setattr(duty, "settled_duty", settled_fake(runs, freq_at))
    fake_ends(monkeypatch, {LOW: 860e6, HIGH: 1070e6}, calls)
    row = duty.band_duty(own_plan, "high_band", 1000e6)
    assert calls == [] and len(runs) == 3 and row["freq"] == 1001e6
    assert runs[1][2] == pytest.approx(v2)
    assert runs[2][2] == pytest.approx(v2 + 20e6 / (20e6 / (40 / 300)))
    assert runs[2][4] == 0.8


def test_plan_missing_three_times_is_tuned_on_the_chord(monkeypatch, own_plan):
    # the band reads 1045 MHz wherever the plan's runs go (0.7, 0.55 and 0.45 V):
    # the band is tuned and run on the chord at 1000 MHz
    runs, calls = [], []
    v_chord = LOW + 140 / 210 * 0.8
    monkeypatch.setattr(duty, "settled_duty", settled_fake(
        runs, lambda b, v: 998e6 if v == pytest.approx(v_chord) else 1045e6))
    fake_ends(monkeypatch, {LOW: 860e6, HIGH: 1070e6}, calls)
    row = duty.band_duty(own_plan, "high_band", 1000e6)
    assert [r[2] for r in runs[:3]] == [0.7, pytest.approx(0.55), LOW]
    assert calls == [(3, (LOW, HIGH))] and len(runs) == 4 and row["freq"] == 998e6
    assert runs[3][2] == pytest.approx(v_chord)


def test_tuned_run_missing_takes_a_secant_step_on_the_chord(monkeypatch, own_plan):
    # the plan misses three times; the run on the chord lands 1.5% high, the chord's
    # step fixes it
    runs, calls = [], []
    v_chord = LOW + 140 / 210 * 0.8
    v_next = v_chord - 15e6 / (210e6 / 0.8)
    def freq_at(b, v):
        if v == pytest.approx(v_chord):
            return 1015e6
        return 1002e6 if v == pytest.approx(v_next) else 1045e6
    monkeypatch.setattr(duty, "settled_duty", settled_fake(runs, freq_at))
    fake_ends(monkeypatch, {LOW: 860e6, HIGH: 1070e6}, calls)
    row = duty.band_duty(own_plan, "high_band", 1000e6)
    assert len(runs) == 5 and row["freq"] == 1002e6
    assert runs[4][2] == pytest.approx(v_next)


def test_band_ends_are_runs_of_their_own(monkeypatch):
    # a vctrl step inside one run reads the band's top low: each end starts from DC
    sweeps = []
    def sweep(corner, band, vctrl_list, folder, step_ps, start_ns, measure_ns):
        sweeps.append((band, tuple(vctrl_list), step_ps))
        return [{"freq": 1e9 * (1 + v)} for v in vctrl_list]
    monkeypatch.setattr(duty.vco_char, "sweep", sweep)
    corner = type("C", (), {"name": "tt", "folder": "x"})()
    assert duty.tune_freqs(corner, "high_band", 4, [LOW, HIGH]) == [1.45e9, 2.25e9]
    assert sweeps == [(4, (LOW,), duty.TUNE_STEP_PS["high_band"]),
                      (4, (HIGH,), duty.TUNE_STEP_PS["high_band"])]


def test_corner_without_a_plan_fails(monkeypatch, own_plan):
    runs, calls = [], []
    monkeypatch.setattr(duty, "settled_duty", settled_fake(runs, lambda b, v: 1000e6))
    fake_ends(monkeypatch, {LOW: 860e6, HIGH: 1070e6}, calls)
    with pytest.raises(SimError):
        duty.band_duty(corner_named("other"), "high_band", 1000e6)
    assert runs == [] and calls == []
