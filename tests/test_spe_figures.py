# ============================================================================
# test_spe_figures.py: known answers for static_phase_error_ps, from pump waves
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ge.measure import MeasureError  # noqa: E402
from ge.spe_measure import cycle_charges, worst_abs, zero_charge_offset  # noqa: E402

PERIOD = 20e-9
OFFSETS = np.array([-60e-12, -30e-12, 0.0, 30e-12, 60e-12])


def held_node_current(zero, icp, leak=-2e-9):
    """Pump current into the held node for each offset (div minus ref):
    up for the offset's time past a zero-charge offset `zero`, plus leakage."""
    t = np.linspace(0.0, PERIOD * OFFSETS.size, 400001)
    i = np.full_like(t, leak)
    for k, x in enumerate(OFFSETS):
        # the leakage over a cycle is undone by a matching part of the pulse
        width = x - zero - leak * PERIOD / icp
        on = (t >= k * PERIOD + 2e-9) & (t < k * PERIOD + 2e-9 + abs(width))
        i[on] += np.sign(width) * icp
    return t, i


def zero_of(zero, icp):
    t, i = held_node_current(zero, icp)
    q = cycle_charges(t, i, PERIOD * np.arange(OFFSETS.size), PERIOD)
    return zero_charge_offset(OFFSETS, q, current=icp)[0]


def figure(zeros):
    """static_phase_error_ps as the spe bench forms it from its zero-charge offsets."""
    return worst_abs(zeros) * 1e12


def test_zero_charge_offset_from_pump_pulses():
    assert zero_of(22e-12, 20e-6) == pytest.approx(22e-12, abs=0.3e-12)
    assert zero_of(-41e-12, 40e-6) == pytest.approx(-41e-12, abs=0.3e-12)


def test_figure_is_the_largest_size_in_both_orders_and_signs():
    zeros = [zero_of(z, icp) for z, icp in ((-35e-12, 10e-6), (20e-12, 20e-6), (5e-12, 40e-6))]
    assert figure(zeros) == pytest.approx(35, abs=0.3)
    assert figure(zeros[::-1]) == pytest.approx(35, abs=0.3)
    zeros = [zero_of(z, icp) for z, icp in ((35e-12, 10e-6), (-20e-12, 20e-6))]
    assert figure(zeros) == pytest.approx(35, abs=0.3)
    assert figure(zeros[::-1]) == pytest.approx(35, abs=0.3)


def test_a_pump_at_half_its_current_fails():
    t, i = held_node_current(10e-12, 10e-6)
    q = cycle_charges(t, i, PERIOD * np.arange(OFFSETS.size), PERIOD)
    # the bench states 20 uA; the pulses carry 10 uA
    with pytest.raises(MeasureError):
        zero_charge_offset(OFFSETS, q, current=20e-6, tolerance=0.4)


def test_swapped_up_and_down_fail():
    t, i = held_node_current(10e-12, 20e-6)
    q = cycle_charges(t, -i, PERIOD * np.arange(OFFSETS.size), PERIOD)
    with pytest.raises(MeasureError):
        zero_charge_offset(OFFSETS, q, current=20e-6)


def test_missing_or_garbled_zeros_fail():
    with pytest.raises(MeasureError):
        figure([])
    with pytest.raises(MeasureError):
        figure([10e-12, np.nan])
