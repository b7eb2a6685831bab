# ============================================================================
# test_osc_schedule.py: the osc bench's run order on a stand-in job (no ngspice)
# ============================================================================
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc  # noqa: E402
from ge import vco_char  # noqa: E402

LOW, HIGH = osc.VCTRL
# a guard against a deadlock: the stand-in runs take milliseconds
GUARD_S = 20.0


def freq(band, vctrl):
    """A tuning table of the usual shape: bands 12% apart, 30% more at the top vctrl."""
    return 1.1e9 * 0.88 ** band * (1.3 if vctrl == HIGH else 1.0)


class StandIn:
    """A job that records its calls, how many run at once, and checks its bound."""

    def __init__(self, fail_on=None, hold_s=0.01):
        self.calls, self.lock = [], threading.Lock()
        self.now = self.most = 0
        self.fail_on, self.hold_s = fail_on, hold_s

    def __call__(self, group, vctrl, step):
        with self.lock:
            self.now += 1
            self.most = max(self.most, self.now)
            self.calls.append((tuple(group), vctrl, step))
        try:
            time.sleep(self.hold_s)
            if (tuple(group), vctrl) == self.fail_on:
                raise osc.SimError("stand-in failure")
            return [{"freq": freq(b, vctrl)} for b in group]
        finally:
            with self.lock:
                self.now -= 1


def run_guarded(job, workers):
    """osc.schedule in a thread of its own; fails if it has not ended within GUARD_S."""
    out = {}

    def target():
        try:
            out["rows"] = osc.schedule(job, workers)
        except Exception as exc:  # handed to the test
            out["error"] = exc

    thread = threading.Thread(target=target, daemon=True)
    thread.start()
    thread.join(GUARD_S)
    assert not thread.is_alive(), f"schedule with {workers} worker(s) did not end (deadlock)"
    return out


@pytest.mark.parametrize("workers", [1, 2, 3])
def test_every_band_runs_once_with_any_number_of_workers(workers):
    job = StandIn()
    out = run_guarded(job, workers)
    assert "error" not in out
    rows = out["rows"]
    assert set(rows) == {(b, v) for b in range(vco_char.BANDS) for v in osc.VCTRL}
    assert all(rows[b, v]["freq"] == freq(b, v) for b, v in rows)
    assert len(job.calls) == len(osc.GROUPS) * len(osc.VCTRL)
    assert job.most <= workers


def test_one_worker_runs_the_top_group_first_then_in_order():
    job = StandIn()
    run_guarded(job, 1)
    order = [(g, v) for g, v, _ in job.calls]
    assert order[0] == (osc.GROUPS[0], HIGH)
    # each vctrl's groups keep their order (each bounds the next)
    for v in osc.VCTRL:
        assert [g for g, vv in order if vv == v] == list(osc.GROUPS)


def test_steps_are_the_plan_of_what_was_measured_before():
    job = StandIn()
    run_guarded(job, 2)
    table = {(b, v): freq(b, v) for b in range(vco_char.BANDS) for v in osc.VCTRL}
    for group, vctrl, step in job.calls:
        # the bound is a measured band, so the step is that band's plan
        assert step == osc.plan(group, vctrl, table)
    assert job.calls[0][2] == osc.FIRST_STEP_PS


def test_two_workers_run_the_two_vctrl_side_by_side():
    job = StandIn(hold_s=0.05)
    run_guarded(job, 2)
    assert job.most == 2


@pytest.mark.parametrize("workers", [1, 2])
def test_a_failed_run_is_raised_not_waited_for(workers):
    job = StandIn(fail_on=(osc.GROUPS[1], HIGH))
    out = run_guarded(job, workers)
    assert isinstance(out.get("error"), osc.SimError)


def test_no_workers_fails():
    with pytest.raises(ValueError):
        osc.schedule(StandIn(), 0)


def test_the_bench_takes_a_corner_and_a_worker_count(monkeypatch):
    seen = {}

    def fake_characterise(corner, workers):
        seen["corner"], seen["workers"] = corner.name, workers
        raise ValueError("stop here")

    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(osc, "Corner", lambda corner=None: type("C", (), {
        "name": corner or "tt", "vdd": 1.71, "temp": 125, "seed": None, "folder": "."})())
    monkeypatch.setattr(osc, "characterise", fake_characterise)
    assert osc.main(["--corner", "ss_hot", "--workers", "1"]) == 1
    assert seen == {"corner": "ss_hot", "workers": 1}


def _bench_with(monkeypatch, corner_name, curves):
    """osc.main at a corner with a stand-in table and band-hold curves."""
    from ge import osc_measure as om
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(osc, "Corner", lambda corner=None: type("C", (), {
        "name": corner or "tt", "vdd": 1.8, "temp": 25, "seed": None, "folder": "."})())
    ends = {b: (400e6 / 1.05 ** b, 1500e6 / 1.05 ** b) for b in range(16)}
    table = {b: [{"freq": f, "p_vco": 3e-3, "p_buf": 1e-3} for f in ends[b]] for b in ends}
    monkeypatch.setattr(osc, "characterise", lambda corner, workers: table)
    calls = []

    def fake_measure(corner, workers, known=None, progress=None):
        calls.append(known)
        return curves(om)
    monkeypatch.setattr(osc.osc_measure, "measure", fake_measure)
    return calls


def _curves(om, drop=None):
    one = {b: {om.LOW: 500e6 / 1.05 ** b, om.VPRE: 1000e6 / 1.05 ** b,
               om.HIGH: 2000e6 / 1.05 ** b} for b in range(16)}
    if drop is not None:
        del one[drop][om.HIGH]
    return {om.T_COLD: one, om.T_HOT: {b: dict(c) for b, c in one.items()}}


def test_channels_lost_printed_at_tt_and_ss_hot_only(monkeypatch, capsys):
    calls = _bench_with(monkeypatch, "tt", _curves)
    assert osc.main(["--corner", "tt"]) == 0
    assert "channels_lost = 0" in capsys.readouterr().out
    # the bench's own ends reach the measurement
    assert calls and calls[0][0][osc.VCTRL[0]] == pytest.approx(400e6)
    calls = _bench_with(monkeypatch, "ff_cold", _curves)
    assert osc.main(["--corner", "ff_cold"]) == 0
    assert "channels_lost" not in capsys.readouterr().out
    assert calls == []


def test_a_missing_band_curve_fails_the_bench(monkeypatch, capsys):
    # band 0 (1000 MHz at 0.85 V) is picked for 1000 MHz; its top end is missing
    _bench_with(monkeypatch, "ss_hot", lambda om: _curves(om, drop=0))
    assert osc.main(["--corner", "ss_hot"]) == 1
    assert "channels_lost" not in capsys.readouterr().out
