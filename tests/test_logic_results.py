# ============================================================================
# test_logic_results.py: reading the logic bench's results
# ============================================================================
import json

import pytest

from ge.logic_results import read_cases, read_unknown_outputs, split_misses
from ge.measure import MeasureError
from ge.spice import ROOT

CASES = ROOT / "tests" / "cases" / "logic_results"
KNOWN = CASES / "results_known.xml"
DEFINED = ("test_alpha", "test_beta", "test_gamma", "test_delta")


def test_known_results():
    cases, failed = read_cases(KNOWN, DEFINED)
    assert cases == 4
    assert failed == ["test_beta", "test_gamma"]


def test_defined_order_does_not_matter():
    assert read_cases(KNOWN, tuple(reversed(DEFINED))) == (4, ["test_beta", "test_gamma"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_cases(tmp_path / "results.xml", DEFINED)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        read_cases(CASES / "results_garbled.xml", DEFINED)


def test_empty_file_fails(tmp_path):
    empty = tmp_path / "results.xml"
    empty.write_text("<testsuites/>")
    with pytest.raises(MeasureError):
        read_cases(empty, DEFINED)


def test_fewer_cases_than_defined_fail():
    with pytest.raises(MeasureError, match="test_epsilon"):
        read_cases(KNOWN, DEFINED + ("test_epsilon",))


def test_undefined_or_repeated_cases_fail(tmp_path):
    with pytest.raises(MeasureError):
        read_cases(KNOWN, DEFINED[:3])
    doubled = tmp_path / "results.xml"
    text = KNOWN.read_text().replace('name="test_delta"', 'name="test_alpha"')
    doubled.write_text(text)
    with pytest.raises(MeasureError):
        read_cases(doubled, ("test_alpha", "test_beta", "test_gamma"))


def test_skipped_case_counts_as_failed(tmp_path):
    skipped = tmp_path / "results.xml"
    skipped.write_text(KNOWN.read_text().replace(
        '<testcase name="test_delta" classname="test_ge_ctrl" time="0.40"/>',
        '<testcase name="test_delta" classname="test_ge_ctrl"><skipped/></testcase>'))
    assert read_cases(skipped, DEFINED)[1] == ["test_beta", "test_delta", "test_gamma"]


def test_unknown_outputs_record(tmp_path):
    record = tmp_path / "unknown.json"
    record.write_text(json.dumps({"unknown_outputs": 3, "by_output": {"mod": 3}}))
    assert read_unknown_outputs(record) == 3
    record.write_text(json.dumps({"unknown_outputs": 0}))
    assert read_unknown_outputs(record) == 0
    with pytest.raises(MeasureError):
        read_unknown_outputs(tmp_path / "absent.json")
    for bad in ('{"unknown_outputs": -1}', '{"unknown_outputs": "0"}', '{"other": 0}',
                '{"unknown_outputs": true}', "{unknown"):
        record.write_text(bad)
        with pytest.raises(MeasureError):
            read_unknown_outputs(record)


def test_listed_miss_is_no_failure():
    _, failed = read_cases(KNOWN, DEFINED)
    failures, missed, passed = split_misses(failed, DEFINED, {"test_gamma": "a reason"})
    assert failures == ["test_beta"]
    assert missed == ["test_gamma"]
    assert passed == []


def test_listed_miss_that_passes_is_returned():
    _, failed = read_cases(KNOWN, DEFINED)
    misses = {"test_beta": "one reason", "test_delta": "another"}
    failures, missed, passed = split_misses(failed, DEFINED, misses)
    assert failures == ["test_gamma"]
    assert missed == ["test_beta"]
    assert passed == ["test_delta"]


def test_no_misses_counts_every_failure():
    assert split_misses(["test_gamma", "test_beta"], DEFINED, {}) == (
        ["test_beta", "test_gamma"], [], [])


def test_bad_miss_lists_fail():
    with pytest.raises(MeasureError, match="test_epsilon"):
        split_misses([], DEFINED, {"test_epsilon": "not a case"})
    for reason in ("", "  ", None):
        with pytest.raises(MeasureError):
            split_misses([], DEFINED, {"test_beta": reason})
