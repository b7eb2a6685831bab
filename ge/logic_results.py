# ============================================================================
# logic_results.py: figures of the logic's cocotb bench
# ============================================================================
"""Reads the bench's JUnit results file and its reset test's record.

Every defined case must appear exactly once; a case counts as failed when it
has a failure or error element, or was skipped. A missing, unreadable or
short file is an error, never a figure. A listed miss (a case that fails for
a recorded reason, benches/logic/cases.py) is kept apart from the failures.
"""
import json
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from ge.measure import MeasureError


def junit_cases(results_xml):
    """The testcase elements of a JUnit results file; no file or an unreadable one fails."""
    path = Path(results_xml)
    if not path.is_file():
        raise MeasureError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise MeasureError(f"results file {path} unreadable: {error}") from error
    return root.findall(".//testcase")


def read_cases(results_xml, defined):
    """(cases run, failed case names) from a results file, every defined case required."""
    cases = junit_cases(results_xml)
    if not cases:
        raise MeasureError(f"results file {results_xml} holds no test case")

    seen = {}
    failed = set()
    for case in cases:
        name = case.get("name")
        if not name:
            raise MeasureError("a test case without a name")
        seen[name] = seen.get(name, 0) + 1
        if any(case.find(tag) is not None for tag in ("failure", "error", "skipped")):
            failed.add(name)

    missing = [name for name in defined if name not in seen]
    if missing:
        raise MeasureError(f"cases not run: {', '.join(missing)}")
    repeated = [name for name, count in seen.items() if count > 1]
    if repeated:
        raise MeasureError(f"cases run more than once: {', '.join(repeated)}")
    unknown = [name for name in seen if name not in defined]
    if unknown:
        raise MeasureError(f"cases not defined: {', '.join(unknown)}")
    return len(seen), sorted(failed)


def split_misses(failed, defined, misses):
    """(failures, listed misses that failed, listed misses that passed).

    failed: the failed case names; misses: {case: reason}, each a defined case
    with a reason in words. A failed case not listed is a failure; a listed
    case that passed is returned so that its row can be removed.
    """
    for name, reason in misses.items():
        if name not in defined:
            raise MeasureError(f"listed miss {name} is no defined case")
        if not isinstance(reason, str) or not reason.strip():
            raise MeasureError(f"listed miss {name} has no reason")
    failed = set(failed)
    failures = sorted(name for name in failed if name not in misses)
    missed = sorted(name for name in failed if name in misses)
    passed = sorted(name for name in misses if name not in failed)
    return failures, missed, passed


def read_unknown_outputs(record):
    """Count of unknown output bits written by the reset test."""
    path = Path(record)
    if not path.is_file():
        raise MeasureError(f"no reset record {path}")
    try:
        value = json.loads(path.read_text())["unknown_outputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"reset record {path} unreadable: {error}") from error
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise MeasureError(f"reset record {path}: unknown_outputs = {value!r}")
    return value
