# ============================================================================
# test_dcm_figures.py: known answers for the dcm bench's error_pts row
# ============================================================================
import numpy as np
import pytest

from ge.dcm_measure import (BITS, reading_pct, sar_code, tap_ratio, worst_error)
from ge.measure import MeasureError


def search(duty_share):
    """Decisions of an ideal successive-approximation search of a duty share."""
    code = 0
    decisions = []
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        above = int(duty_share > tap_ratio(trial))
        decisions.append(above)
        code = trial if above else code
    return decisions


@pytest.mark.parametrize("share", [0.40, 0.46, 0.50, 0.54, 0.60])
def test_reading_of_a_known_duty_within_half_a_step(share):
    reading = reading_pct(sar_code(search(share)))
    step = 100.0 / (3 * 2 ** BITS)          # 0.52 points
    assert abs(reading - 100 * share) <= step / 2 + 1e-9


def test_error_of_known_readings():
    # readings 0.8 and 1.6 points off: the row is the larger
    assert worst_error([50.8, 44.4], [50.0, 46.0]) == pytest.approx(1.6)
    assert worst_error([44.4, 50.8], [46.0, 50.0]) == pytest.approx(1.6)


def test_error_reading_below_or_above_the_truth_both_count():
    assert worst_error([48.2, 50.5], [50.0, 50.0]) == pytest.approx(1.8)
    assert worst_error([50.5, 48.2], [50.0, 50.0]) == pytest.approx(1.8)


def test_error_through_the_search_chain():
    truths = [40.0, 50.0, 60.0]
    readings = [reading_pct(sar_code(search(x / 100))) for x in truths]
    # a monitor reading 2 points high everywhere
    offset = [reading_pct(sar_code(search(x / 100 + 0.02))) for x in truths]
    assert worst_error(readings, truths) <= 100.0 / (3 * 2 ** BITS) / 2 + 1e-9
    assert worst_error(offset, truths) == pytest.approx(2.0, abs=0.27)


def test_missing_or_garbled_readings_fail():
    with pytest.raises(MeasureError):
        worst_error([], [])
    with pytest.raises(MeasureError):
        worst_error([50.0], [50.0, 49.0])
    with pytest.raises(MeasureError):
        worst_error([50.0, np.nan], [50.0, 49.0])
    with pytest.raises(MeasureError):
        sar_code([1, 0, 1])
