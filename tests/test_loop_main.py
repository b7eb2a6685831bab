"""The loop bench's main: which run's waves each printed figure and the plot come from."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402


CHECK = {"power_mw": 4.1, "count_errors": 0, "correction_errors": 0, "judged_lagging": 4,
         "judged_leading": 5}
SETTLE = {"phase_error_ps": 47.0, "freq_error_ppm": 3.0, "start_errors_ps": [300.0, 290.0, 380.0],
          "phase_error_mean_ps": 39.0, "settle_drift_ps": 3.9, "f_out_mhz": 990.0}


@pytest.fixture
def bench(monkeypatch):
    seen = {}
    monkeypatch.setattr(loop, "find_settings", lambda *a: {})
    monkeypatch.setattr(loop, "check_setup", lambda *a: "check")

    def model_runs(corner, plan, settings, behavioural, stop, check=None):
        seen["check"] = check
        return (CHECK if check else None), SETTLE, "step waves", "settle waves"

    def agreement(wave, *args):
        seen["agreement"] = wave
        return 2.5

    import ge.plots
    monkeypatch.setattr(loop, "model_runs", model_runs)
    monkeypatch.setattr(loop, "model_agreement", agreement)
    monkeypatch.setattr(ge.plots, "lock_plot", lambda wave, *a: seen.setdefault("plot", wave))
    return seen


def test_signoff_prints_check_settle_and_step_figures(bench, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["loop.py", "--plot", "lock.png"])
    loop.main()
    out = capsys.readouterr().out
    for line in ("power_mw = 4.1", "count_errors = 0", "judged_leading = 5",
                 "phase_error_ps = 47", "freq_error_ppm = 3", "model_error_pct = 2.5"):
        assert line in out
    assert bench["check"] == "check"
    # the model is compared on the step run; lock and the plot are the settle run's
    assert bench["agreement"] == "step waves"
    assert bench["plot"] == "settle waves"


def test_settle_run_alone_has_no_check_figures(bench, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["loop.py", "--run", "settle"])
    loop.main()
    out = capsys.readouterr().out
    assert "count_errors" not in out and "model_error_pct = 2.5" in out
    assert bench["check"] is None
