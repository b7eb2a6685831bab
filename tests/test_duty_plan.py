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
    def tune_freqs(corner, label, band, vctrl_list):
        calls.append(tuple(vctrl_list))
        return [curve[v] for v in vctrl_list]
    monkeypatch.setattr(duty, "tune_freqs", tune_freqs)


@pytest.mark.parametrize("label", ["low_band", "high_band"])
def test_target_inside_the_band_is_interpolated(monkeypatch, label):
    calls = []
    fake_ends(monkeypatch, {LOW: 500e6, HIGH: 1300e6}, calls)
    target = 600e6 if label == "low_band" else 1000e6
    vctrl, freq, ends = duty.operating_vctrl(None, label, 0, target)
    assert vctrl == pytest.approx(LOW + (target - 500e6) / 800e6 * 0.8)
    assert freq == target and ends == {LOW: 500e6, HIGH: 1300e6}
    assert calls == [(LOW, HIGH)]


def test_target_beyond_the_band_takes_the_nearest_end(monkeypatch):
    fake_ends(monkeypatch, {LOW: 1062e6, HIGH: 1379e6}, [])
    assert duty.operating_vctrl(None, "high_band", 0, 1000e6)[:2] == (LOW, 1062e6)
    fake_ends(monkeypatch, {LOW: 300e6, HIGH: 520e6}, [])
    assert duty.operating_vctrl(None, "low_band", 15, 600e6)[:2] == (HIGH, 520e6)


def settled_fake(runs, top):
    def settled(corner, label, band, vctrl, vtrim, freq):
        runs.append((label, vctrl, freq))
        got = top if vctrl == HIGH else freq
        return {"freq": got, "duty": 0.5, "drift": 0.0, "vtrim_start": vtrim,
                "vtrim_end": 0.8}
    return settled


def test_slow_band_skips_its_tuning_run_only_below_target(monkeypatch):
    corner = type("C", (), {"name": "tt"})()
    # top at 520 MHz: one duty run at 1.25 V with 600 MHz's step, no tuning run
    runs, calls = [], []
    monkeypatch.setattr(duty, "settled_duty", settled_fake(runs, 520e6))
    fake_ends(monkeypatch, {LOW: 300e6, HIGH: 520e6}, calls)
    duty.band_duty(corner, "low_band", 15, 600e6)
    assert runs == [("low_band", HIGH, 600e6)] and calls == []
    # top at 700 MHz: the band reaches 600 MHz, so it is tuned and run again there
    runs, calls = [], []
    monkeypatch.setattr(duty, "settled_duty", settled_fake(runs, 700e6))
    fake_ends(monkeypatch, {LOW: 400e6, HIGH: 700e6}, calls)
    duty.band_duty(corner, "low_band", 15, 600e6)
    assert calls == [(LOW, HIGH)] and len(runs) == 2
    assert runs[0] == ("low_band", HIGH, 600e6)
    assert runs[1][1] == pytest.approx(LOW + 200 / 300 * 0.8) and runs[1][2] == 600e6


def test_fast_band_is_tuned_first_as_before(monkeypatch):
    corner = type("C", (), {"name": "tt"})()
    runs, calls = [], []
    monkeypatch.setattr(duty, "settled_duty", settled_fake(runs, 1379e6))
    fake_ends(monkeypatch, {LOW: 1062e6, HIGH: 1379e6}, calls)
    duty.band_duty(corner, "high_band", 0, 1000e6)
    assert calls == [(LOW, HIGH)] and runs == [("high_band", LOW, 1062e6)]
