# ============================================================================
# test_duty_plan.py: the duty bench's choice of vctrl and its short runs
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import duty  # noqa: E402

LOW, HIGH = 0.45, 1.25


def fake_ends(monkeypatch, curve, calls):
    def end_freq(corner, label, band, vctrl):
        calls.append(vctrl)
        return curve[vctrl]
    monkeypatch.setattr(duty, "end_freq", end_freq)


def test_slow_band_below_target_runs_one_end(monkeypatch):
    calls = []
    fake_ends(monkeypatch, {LOW: 300e6, HIGH: 520e6}, calls)
    assert duty.operating_vctrl(None, "low_band", 15, 600e6) == (HIGH, 520e6, {HIGH: 520e6})
    assert calls == [HIGH]


def test_fast_band_above_target_runs_one_end(monkeypatch):
    calls = []
    fake_ends(monkeypatch, {LOW: 1062e6, HIGH: 1379e6}, calls)
    assert duty.operating_vctrl(None, "high_band", 0, 1000e6)[:2] == (LOW, 1062e6)
    assert calls == [LOW]


@pytest.mark.parametrize("label", ["low_band", "high_band"])
def test_target_inside_the_band_is_interpolated(monkeypatch, label):
    calls = []
    fake_ends(monkeypatch, {LOW: 500e6, HIGH: 1300e6}, calls)
    target = 600e6 if label == "low_band" else 1000e6
    vctrl, freq, ends = duty.operating_vctrl(None, label, 0, target)
    assert vctrl == pytest.approx(LOW + (target - 500e6) / 800e6 * 0.8)
    assert freq == target and sorted(calls) == [LOW, HIGH]


def test_target_beyond_the_far_end_takes_the_nearest_end(monkeypatch):
    calls = []
    # the fast band's low end below 1000 MHz and its top too: the top is nearest
    fake_ends(monkeypatch, {LOW: 700e6, HIGH: 950e6}, calls)
    assert duty.operating_vctrl(None, "high_band", 0, 1000e6)[:2] == (HIGH, 950e6)
    calls.clear()
    # the slow band's top above 600 MHz and its bottom too: the bottom is nearest
    fake_ends(monkeypatch, {LOW: 650e6, HIGH: 900e6}, calls)
    assert duty.operating_vctrl(None, "low_band", 15, 600e6)[:2] == (LOW, 650e6)
    # an end already measured is not run again
    calls.clear()
    duty.operating_vctrl(None, "low_band", 15, 600e6, {HIGH: 900e6})
    assert calls == [LOW]


def test_slow_band_skips_its_tuning_run_only_below_target(monkeypatch):
    runs = []

    def settled(corner, label, band, vctrl, vtrim, freq, top=None):
        runs.append((vctrl, freq))
        got = top if vctrl == HIGH else 600e6
        return {"freq": got, "duty": 0.5, "drift": 0.0, "vtrim_start": vtrim,
                "vtrim_end": 0.8}
    corner = type("C", (), {"name": "tt"})()
    # top at 520 MHz: one duty run at 1.25 V with 600 MHz's step, no tuning run
    monkeypatch.setattr(duty, "settled_duty",
                        lambda *a: settled(*a, top=520e6))
    fake_ends(monkeypatch, {LOW: 300e6, HIGH: 520e6}, [])
    duty.band_duty(corner, "low_band", 15, 600e6)
    assert runs == [(HIGH, 600e6)]
    # top at 700 MHz: the band reaches 600 MHz, so it is tuned and run again there
    runs.clear()
    calls = []
    monkeypatch.setattr(duty, "settled_duty", lambda *a: settled(*a, top=700e6))
    fake_ends(monkeypatch, {LOW: 400e6, HIGH: 700e6}, calls)
    duty.band_duty(corner, "low_band", 15, 600e6)
    assert calls == [LOW]
    assert runs[0] == (HIGH, 600e6)
    assert runs[1][0] == pytest.approx(LOW + 200 / 300 * 0.8) and len(runs) == 2
