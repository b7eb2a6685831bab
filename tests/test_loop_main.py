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
        return (CHECK if check else None), "settle waves"

    def agreement(wave, *args):
        seen["agreement"] = wave
        return 2.5

    def figures(wave, vdd, plan):
        seen["figures"] = wave
        print(f"freq_error_ppm = {SETTLE['freq_error_ppm']:g}")
        return SETTLE

    import ge.plots
    monkeypatch.setattr(loop, "model_runs", model_runs)
    monkeypatch.setattr(loop, "settle_figures", figures)
    monkeypatch.setattr(loop, "model_agreement", agreement)
    monkeypatch.setattr(ge.plots, "lock_plot", lambda wave, *a: seen.setdefault("plot", wave))
    return seen


def test_signoff_prints_check_and_settling_figures(bench, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["loop.py", "--plot", "lock.png"])
    loop.main()
    out = capsys.readouterr().out
    for line in ("power_mw = 4.1", "count_errors = 0", "judged_leading = 5",
                 "phase_error_ps = 47", "freq_error_ppm = 3", "model_error_pct = 2.5"):
        assert line in out
    assert bench["check"] == "check"
    # one settling run: the model's step, lock and the plot are all its own
    assert bench["agreement"] == bench["figures"] == bench["plot"] == "settle waves"


def test_settle_run_alone_has_no_check_figures(bench, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["loop.py", "--run", "settle"])
    loop.main()
    out = capsys.readouterr().out
    assert "count_errors" not in out and "model_error_pct = 2.5" in out
    assert bench["check"] is None


def test_model_figure_printed_after_the_lock_figures_even_when_it_fails(bench, monkeypatch,
                                                                       capsys):
    def agreement(wave, *args):
        raise loop.measure.MeasureError("the step moved vctrl by 0.010 mV only")
    monkeypatch.setattr(loop, "model_agreement", agreement)
    monkeypatch.setattr(sys, "argv", ["loop.py", "--run", "settle"])
    with pytest.raises(loop.measure.MeasureError):
        loop.main()
    out = capsys.readouterr().out
    assert "freq_error_ppm = 3" in out and "phase_error_ps = 47" in out
    assert "model_error_pct" not in out


def test_characterisation_file_reused_only_for_its_own_key(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "find_settings", lambda *a: calls.append(a) or {"band": 3})
    corner = type("C", (), {"name": "tt"})()
    path = tmp_path / "char.json"
    assert loop.characterisation(corner, loop.Plan(), (), str(path)) == {"band": 3}
    assert loop.characterisation(corner, loop.Plan(), (), str(path)) == {"band": 3}
    assert len(calls) == 1
    other = type("C", (), {"name": "ss_hot"})()
    with pytest.raises(loop.SimError):
        loop.characterisation(other, loop.Plan(), (), str(path))
