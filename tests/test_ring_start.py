# ============================================================================
# test_ring_start.py: known answers for the ring's start-up measurement
# ============================================================================
import math

import numpy as np
import pytest

from ge import measure, ring_start

TAU = 8e-6
F_SETTLED = 500e6
WINDOW = 1e-6


def windows(deficit0=0.6, stop=100e-6, sign=1.0, tau=TAU):
    """Window mid times and frequencies of a ring settling as exp(-t / tau)."""
    mids = np.arange(WINDOW / 2, stop, WINDOW)
    return mids, F_SETTLED * (1 - sign * deficit0 * np.exp(-mids / tau))


def test_settling_time_known_answer():
    mids, freqs = windows()
    # deficit 0.6 exp(-t / 8 us) crosses 0.3125 % at 42.06 us; the window
    # 41 to 42 us (mid 41.5, 0.335 %) is the last one outside
    crossing = TAU * math.log(0.6 / ring_start.TOLERANCE)
    got = ring_start.settling_time(mids, freqs, WINDOW, F_SETTLED, ring_start.TOLERANCE)
    assert abs(got - crossing) <= WINDOW / 2
    assert got == pytest.approx(42.0e-6, abs=1e-9)


def test_settling_time_from_above_and_from_an_edge():
    mids, freqs = windows(sign=-1.0)
    below = ring_start.settling_time(*windows(), WINDOW, F_SETTLED, ring_start.TOLERANCE)
    above = ring_start.settling_time(mids, freqs, WINDOW, F_SETTLED, ring_start.TOLERANCE)
    assert above == pytest.approx(below)
    shifted = ring_start.settling_time(mids + 2e-6, freqs, WINDOW, F_SETTLED,
                                       ring_start.TOLERANCE, start_s=2e-6)
    assert shifted == pytest.approx(above)


def test_settling_time_fails_when_not_settled_or_no_start():
    mids, freqs = windows(stop=30e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        ring_start.settling_time(mids, freqs, WINDOW, F_SETTLED, ring_start.TOLERANCE)
    flat = np.full(20, F_SETTLED)
    with pytest.raises(measure.MeasureError, match="no start"):
        ring_start.settling_time(np.arange(20) * WINDOW, flat, WINDOW, F_SETTLED,
                                 ring_start.TOLERANCE)
    # a settled value that is not the run's
    mids, freqs = windows()
    with pytest.raises(measure.MeasureError, match="not settled"):
        ring_start.settling_time(mids, freqs, WINDOW, 1.01 * F_SETTLED, ring_start.TOLERANCE)


def test_settling_time_refuses_garbled_input():
    mids, freqs = windows()
    bad = freqs.copy()
    bad[10] = np.nan
    for args in ((mids, bad), (mids[::-1], freqs), (mids[:-1], freqs), (mids[:3], freqs[:3])):
        with pytest.raises(measure.MeasureError):
            ring_start.settling_time(*args, WINDOW, F_SETTLED, ring_start.TOLERANCE)
    for tolerance in (0.0, -0.003, 1.5):
        with pytest.raises(measure.MeasureError):
            ring_start.settling_time(mids, freqs, WINDOW, F_SETTLED, tolerance)


def square(freq_of_t, stop, step=20e-12, vdd=1.8):
    t = np.arange(0.0, stop, step)
    phase = np.cumsum(freq_of_t(t)) * step
    return t, np.where(phase % 1.0 < 0.5, vdd, 0.0)


def test_window_frequencies_known_answers():
    t, clk = square(lambda t: np.where(t < 1e-6, 400e6, 500e6), 2.001e-6)
    mids, freqs = ring_start.window_frequencies(t, clk, 1.8, 0.0, 0.5e-6)
    assert mids == pytest.approx([0.25e-6, 0.75e-6, 1.25e-6, 1.75e-6])
    assert freqs == pytest.approx([400e6, 400e6, 500e6, 500e6], rel=1e-3)
    with pytest.raises(measure.MeasureError):
        ring_start.window_frequencies(t, clk, 1.8, 0.0, 0.0)
    with pytest.raises(measure.MeasureError):
        ring_start.window_frequencies(t, np.zeros_like(t), 1.8, 0.0, 0.5e-6)


def test_pd_edge_one_fall():
    t = np.linspace(0, 1e-6, 1001)
    pd = np.where(t < 0.1e-6, 1.8, 0.0)
    assert ring_start.pd_edge(t, pd, 1.8) == pytest.approx(0.1e-6, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        ring_start.pd_edge(t, 1.8 - pd, 1.8)          # a rising pd, no fall
    with pytest.raises(measure.MeasureError):
        ring_start.pd_edge(t, np.where((t < 0.1e-6) | ((t > 0.3e-6) & (t < 0.5e-6)), 1.8, 0.0),
                           1.8)                       # two falls


def test_settle_bound_known_answer():
    # 0.72 x 8.7 /V x 0.47 V = 2.944; tau ln(2.944 / 0.003125) = 6.848 tau
    t, bound = ring_start.settle_bound(0.72, 8.7, 0.47, 8e-6)
    assert bound == pytest.approx(2.94408)
    assert t == pytest.approx(8e-6 * math.log(2.94408 / 0.003125))
    # a bound already inside the tolerance needs no wait
    assert ring_start.settle_bound(0.5, 1.0, 0.004, 8e-6)[0] == 0.0


def test_settle_bound_refuses_swapped_and_garbled():
    for args in ((0.72, 8.7, -0.47, 8e-6),       # the gate rising as pd falls
                 (0.72, -8.7, 0.47, 8e-6), (1.3, 8.7, 0.47, 8e-6), (0.72, 8.7, 0.47, 0.0),
                 (0.72, float("nan"), 0.47, 8e-6)):
        with pytest.raises(measure.MeasureError):
            ring_start.settle_bound(*args)
    with pytest.raises(measure.MeasureError):
        ring_start.settle_bound(0.72, 8.7, 0.47, 8e-6, tolerance=0.0)


def test_gate_capacitance_known_answer():
    t = np.linspace(0, 300e-9, 3001)
    base = 1.1 + 1e3 * t                     # a slow drift, left out by the difference
    step = np.where(t > 150e-9, 0.5e-6 * (t - 150e-9) / 10e-12, 0.0)
    c = ring_start.gate_capacitance(t, base + step, t, base, 150e-9, 0.5e-6)
    assert c == pytest.approx(10e-12, rel=1e-6)
    # swapped sign: the node falls under a current into it
    with pytest.raises(measure.MeasureError):
        ring_start.gate_capacitance(t, base - step, t, base, 150e-9, 0.5e-6)
    bad = base.copy()
    bad[2000] = np.nan
    with pytest.raises(measure.MeasureError):
        ring_start.gate_capacitance(t, bad, t, base, 150e-9, 0.5e-6)
    with pytest.raises(measure.MeasureError):      # runs too short for the span
        ring_start.gate_capacitance(t[:2000], base[:2000], t, base, 150e-9, 0.5e-6)


def test_deficit_ratio_known_answers():
    assert ring_start.deficit_ratio(250e6, 500e6, 0.4e-3, 0.8e-3) == pytest.approx(1.0)
    assert ring_start.deficit_ratio(250e6, 500e6, 0.2e-3, 0.8e-3) == pytest.approx(0.5)
    for args in ((250e6, 500e6, 0.8e-3, 0.8e-3), (-250e6, 500e6, 0.4e-3, 0.8e-3),
                 (float("nan"), 500e6, 0.4e-3, 0.8e-3)):
        with pytest.raises(measure.MeasureError):
            ring_start.deficit_ratio(*args)
