# ============================================================================
# test_pfd_measure.py: known answers for the pfd bench's edges, ideal PFD and judgement
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfd  # noqa: E402
from ge.measure import MeasureError, crossings  # noqa: E402
from ge.spe_measure import charge_ratios, tristate_times, wrong_points, wrong_signs  # noqa: E402

NS = 1e-9
VDD = 1.8


def square(t, rises, high, edge=60e-12):
    """0 -> VDD pulses crossing VDD/2 at each rise and `high` later."""
    v = np.zeros_like(t)
    for r in rises:
        v = np.maximum(v, np.interp(t, [r - edge / 2, r + edge / 2, r + high - edge / 2,
                                        r + high + edge / 2], [0, VDD, VDD, 0], left=0, right=0))
    return v


def test_the_bench_reads_the_rises_only():
    t = np.linspace(0, 100 * NS, 200001)
    v = square(t, [10 * NS, 30.25 * NS, 70 * NS], 5 * NS)
    assert crossings(t, v, VDD / 2, "rise") == pytest.approx([10 * NS, 30.25 * NS, 70 * NS], abs=1e-13)


def test_the_edge_reader_refuses_garbled_input():
    with pytest.raises(MeasureError):
        crossings([0, 1], [0], VDD / 2, "rise")
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, np.nan, 1], VDD / 2, "rise")


def test_ideal_pfd_pumps_the_offset_each_way():
    # ref at 20 and 40 ns; div 3 ns late, then 4 ns early
    wins = [(15 * NS, 30 * NS), (30 * NS, 45 * NS)]
    got = tristate_times([20 * NS, 40 * NS], [23 * NS, 36 * NS], wins)
    assert got == pytest.approx([3 * NS, -4 * NS], abs=1e-15)


def test_ideal_pfd_holds_its_state_over_a_second_edge():
    # two divider edges before the reference edge: dn holds from the first to the reference edge
    got = tristate_times([50 * NS], [20 * NS, 38 * NS], [(0, 60 * NS)])
    assert got == pytest.approx([-30 * NS], abs=1e-15)
    # and two reference edges before the divider's: up from the first
    got = tristate_times([10 * NS, 30 * NS], [35 * NS], [(0, 60 * NS)])
    assert got == pytest.approx([25 * NS], abs=1e-15)


def test_ideal_pfd_splits_a_pulse_across_windows_and_cancels_equal_edges():
    got = tristate_times([10 * NS], [16 * NS], [(0, 12 * NS), (12 * NS, 20 * NS)])
    assert got == pytest.approx([2 * NS, 4 * NS], abs=1e-15)
    assert tristate_times([10 * NS], [10 * NS], [(0, 20 * NS)]) == pytest.approx([0.0])


def test_a_divider_two_percent_fast_pumps_down_its_phase_ramp():
    refs, divs = pfd.run_edges(0.02)
    got = tristate_times(refs, divs, [(0, refs[-1] + 5 * NS)])[0]
    # sum over k of k x 20 ns x (1 - 1 / 1.02)
    want = -sum(k * 20 * NS * (1 - 1 / 1.02) for k in range(30))
    assert got == pytest.approx(want, rel=1e-9)
    assert want == pytest.approx(-170.6 * NS, rel=1e-3)


def test_ideal_pfd_refuses_bad_input():
    with pytest.raises(MeasureError):
        tristate_times([1.0], [np.nan], [(0, 2)])
    with pytest.raises(MeasureError):
        tristate_times([1.0], [1.5], [])
    with pytest.raises(MeasureError):
        tristate_times([1.0], [1.5], [(2, 1)])


def test_ratios_catch_a_wrong_sign_a_factor_of_two_and_swapped_pulses():
    ideal = np.array([-3, -5, 2.5, -170]) * NS
    current = 12e-6
    right = current * ideal
    assert charge_ratios(right, ideal, current) == pytest.approx([1, 1, 1, 1])
    assert wrong_signs(charge_ratios(right, ideal, current)) == 0
    assert wrong_points(charge_ratios(right, ideal, current)) == 0
    # the flops clearing at their clocks' falls: up for the rest of ref's high time
    faulty = current * np.array([8, 5, 2.5, 170]) * NS
    assert wrong_signs(charge_ratios(faulty, ideal, current)) == 3
    # half and twice the charge: right signs, wrong amounts
    assert wrong_signs(charge_ratios(0.5 * right, ideal, current)) == 0
    assert wrong_points(charge_ratios(0.5 * right, ideal, current)) == 4
    assert wrong_points(charge_ratios(2 * right, ideal, current)) == 4
    # up and dn swapped
    assert wrong_signs(charge_ratios(-right, ideal, current)) == 4
    # a point with no charge is wrong too
    assert wrong_signs([0.0, 1.0]) == 1


def test_ratios_refuse_points_that_judge_no_sign_and_garbled_input():
    with pytest.raises(MeasureError):
        charge_ratios([1e-15], [0.2 * NS], 12e-6)
    with pytest.raises(MeasureError):
        charge_ratios([1e-15, 2e-15], [1 * NS], 12e-6)
    with pytest.raises(MeasureError):
        charge_ratios([1e-15], [1 * NS], 0.0)
    with pytest.raises(MeasureError):
        wrong_signs([])
    with pytest.raises(MeasureError):
        wrong_points([1.0, np.nan])
