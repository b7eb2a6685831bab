# ============================================================================
# test_logic_case.py: the figures of ge_ctrl around the measured plant
# ============================================================================
import importlib.util
import json

import pytest

from ge import logic_case
from ge.measure import MeasureError
from ge.spice import ROOT

_spec = importlib.util.spec_from_file_location("model_logic_run",
                                               ROOT / "benches" / "model_logic" / "run.py")
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)


def results(path, cases):
    """A JUnit file: cases {name: None (passed) or tag (failure, error, skipped)}."""
    body = "".join(f'<testcase name="{n}" classname="test_model_logic">'
                   + (f'<{tag} message="assert no cal_fail within 24000 cycles"/>' if tag else "")
                   + "</testcase>" for n, tag in cases.items())
    path.write_text(f'<testsuites><testsuite name="all">{body}</testsuite></testsuites>')
    return path


def write(path, values):
    path.write_text(json.dumps(values))
    return path


def test_a_passed_case_gives_its_record(tmp_path):
    xml = results(tmp_path / "r.xml", {"test_lock_from_reset": None})
    rec = write(tmp_path / "rec.json", {"case": "lock", "lock_time_us": 117.43, "band": 4})
    assert logic_case.read_case(xml, rec, "lock")["lock_time_us"] == 117.43
    xml = results(tmp_path / "c.xml", {"test_cal_fail_reference": None})
    rec = write(tmp_path / "c.json", {"case": "cal", "cal_fail_flag": 1})
    assert logic_case.read_case(xml, rec, "cal")["cal_fail_flag"] == 1


@pytest.mark.parametrize("tag", ["failure", "error", "skipped"])
def test_a_failed_or_timed_out_case_is_no_figure(tmp_path, tag):
    # a case that runs out of its cycles fails its assertion: the same as any failure
    xml = results(tmp_path / "r.xml", {"test_cal_fail_reference": tag})
    rec = write(tmp_path / "rec.json", {"case": "cal", "cal_fail_flag": 1})
    with pytest.raises(MeasureError, match=tag):
        logic_case.read_case(xml, rec, "cal")


def test_missing_or_garbled_results_are_no_figure(tmp_path):
    rec = write(tmp_path / "rec.json", {"case": "lock", "lock_time_us": 117.43})
    with pytest.raises(MeasureError):
        logic_case.read_case(tmp_path / "none.xml", rec, "lock")
    bad = tmp_path / "bad.xml"
    bad.write_text("<testsuites><testsuite>")
    with pytest.raises(MeasureError):
        logic_case.read_case(bad, rec, "lock")
    other = results(tmp_path / "o.xml", {"test_cal_fail_reference": None})
    with pytest.raises(MeasureError):
        logic_case.read_case(other, rec, "lock")              # the case did not run
    twice = tmp_path / "t.xml"
    twice.write_text('<testsuites><testsuite><testcase name="test_lock_from_reset"/>'
                     '<testcase name="test_lock_from_reset"/></testsuite></testsuites>')
    with pytest.raises(MeasureError):
        logic_case.read_case(twice, rec, "lock")
    with pytest.raises(MeasureError):
        logic_case.read_case(other, rec, "step")              # no such case


@pytest.mark.parametrize("values", [
    None, {"case": "cal", "lock_time_us": 117.4}, {"case": "lock"},
    {"case": "lock", "lock_time_us": 0}, {"case": "lock", "lock_time_us": -3.0},
    {"case": "lock", "lock_time_us": "117"}, {"case": "lock", "lock_time_us": True},
    {"case": "lock", "lock_time_us": float("nan")}])
def test_a_missing_or_garbled_lock_record_is_no_figure(tmp_path, values):
    xml = results(tmp_path / "r.xml", {"test_lock_from_reset": None})
    rec = tmp_path / "rec.json"
    if values is not None:
        rec.write_text(json.dumps(values))
    with pytest.raises(MeasureError):
        logic_case.read_case(xml, rec, "lock")


@pytest.mark.parametrize("flag", [0, True, "1", 1.5, None])
def test_a_cal_record_without_the_flag_is_no_figure(tmp_path, flag):
    xml = results(tmp_path / "r.xml", {"test_cal_fail_reference": None})
    rec = write(tmp_path / "rec.json", {"case": "cal", "cal_fail_flag": flag})
    with pytest.raises(MeasureError):
        logic_case.read_case(xml, rec, "cal")
    (tmp_path / "bad.json").write_text("{")
    with pytest.raises(MeasureError):
        logic_case.read_case(xml, tmp_path / "bad.json", "cal")


def test_runner_prints_the_figure_or_nothing(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(run, "run", lambda case, plant, folder: {"lock_time_us": 117.4304})
    assert run.main(["lock", "--plant", "p.json", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "lock_time_us = 117.430\n"

    def broken(case, plant, folder):
        raise MeasureError("case cal: the simulator did not run: no vvp")
    monkeypatch.setattr(run, "run", broken)
    assert run.main(["cal", "--plant", "p.json", "--folder", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "no vvp" in captured.err


def test_runner_builds_the_logic_benchs_sources():
    names = [p.name for p in run.sources()]
    assert "ge_ctrl.sv" in names and "ge_lms.sv" in names
    assert all(p.is_file() for p in run.sources())
