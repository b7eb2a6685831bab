# ============================================================================
# logic_case.py: the figure of one case of ge_ctrl around a measured plant
# ============================================================================
"""Reads one case of benches/model_logic: its JUnit results file and the record
that the case writes once its checks have passed.

The case must appear exactly once in the results and have passed; the record
must be that case's, with its figure: lock_time_us (finite, positive) for
"lock", cal_fail_flag 1 for "cal". Anything else (no file, a failed or
skipped case, a case that ran out of its cycles, a garbled record) is an
error, never a figure.
"""
import json
import math
from pathlib import Path

from ge.logic_results import junit_cases
from ge.measure import MeasureError

CASES = {"lock": "test_lock_from_reset", "cal": "test_cal_fail_reference"}


def case_passed(results_xml, name):
    """Fail unless the results file holds the test case `name` once, passed."""
    found = [c for c in junit_cases(results_xml) if c.get("name") == name]
    if len(found) != 1:
        raise MeasureError(f"results file {results_xml}: case {name} found {len(found)} times")
    for tag in ("failure", "error", "skipped"):
        element = found[0].find(tag)
        if element is not None:
            text = (element.get("message") or element.text or "").strip().splitlines()
            raise MeasureError(f"case {name}: {tag}" + (f": {text[0]}" if text else ""))


def read_record(record, case):
    """The case's record, its figure checked."""
    path = Path(record)
    if not path.is_file():
        raise MeasureError(f"no record {path} of case {case}")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise MeasureError(f"record {path} unreadable: {error}") from error
    if not isinstance(data, dict) or data.get("case") != case:
        raise MeasureError(f"record {path} is not case {case}'s")
    if case == "lock":
        value = data.get("lock_time_us")
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"record {path}: lock_time_us = {value!r}")
    elif case == "cal":
        value = data.get("cal_fail_flag")
        if isinstance(value, bool) or value != 1:
            raise MeasureError(f"record {path}: cal_fail_flag = {value!r}")
    else:
        raise MeasureError(f"unknown case {case!r}")
    return data


def read_case(results_xml, record, case):
    """The record of a case that ran once and passed."""
    if case not in CASES:
        raise MeasureError(f"unknown case {case!r}")
    case_passed(results_xml, CASES[case])
    return read_record(record, case)
