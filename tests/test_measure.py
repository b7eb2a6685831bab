# ============================================================================
# test_measure.py: known answers for the edge and power measurements
# ============================================================================
import numpy as np
import pytest

from ge import measure


def square(freq, duty_share, stop=200e-9, edge=20e-12, points=200001):
    t = np.linspace(0.0, stop, points)
    phase = (t * freq) % 1.0
    v = np.where(phase < duty_share, 1.8, 0.0)
    # finite edges so crossings interpolate
    kernel = max(1, int(edge / (t[1] - t[0])))
    v = np.convolve(v, np.ones(kernel) / kernel, mode="same")
    return t, v


def test_crossings_rise_and_fall_are_not_swapped():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 0.0])
    assert measure.crossings(t, v, 1.0, "rise") == pytest.approx([0.5])
    assert measure.crossings(t, v, 1.0, "fall") == pytest.approx([2.5])


def test_crossings_reject_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, 1, 0], 0.5, "both")
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 2, 1], [0, 1, 0], 0.5)


def test_frequency_lsq_known_answer():
    t, v = square(990e6, 0.5)
    f = measure.frequency_lsq(measure.crossings(t, v, 0.9, "rise"))
    assert f == pytest.approx(990e6, rel=1e-5)


def test_frequency_lsq_rejects_too_few_or_unordered_edges():
    with pytest.raises(measure.MeasureError):
        measure.frequency_lsq([1e-9, 2e-9])
    with pytest.raises(measure.MeasureError):
        measure.frequency_lsq([1e-9, 3e-9, 2e-9, 4e-9])


def test_duty_known_answers_and_polarity():
    t, v = square(600e6, 0.45)
    assert measure.duty(t, v, 0.9) == pytest.approx(0.45, abs=2e-3)
    assert measure.duty(t, 1.8 - v, 0.9) == pytest.approx(0.55, abs=2e-3)


def test_duty_needs_two_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(measure.MeasureError):
        measure.duty(t, np.zeros_like(t), 0.9)


def test_average_power_known_answer():
    t = np.linspace(0, 100e-9, 1001)
    i = np.where(t < 50e-9, 1e-3, 3e-3)
    assert measure.average_power(t, i, 1.8, 0.0, 100e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert measure.average_power(t, i, 1.8, 60e-9, 100e-9) == pytest.approx(5.4e-3, rel=1e-3)


def test_average_power_window_must_lie_inside():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, np.ones_like(t), 1.8, 0.0, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, np.ones_like(t), 1.8, 0.5e-9, 0.2e-9)


def test_pair_edges_sign_follows_divider_minus_reference():
    ref = np.array([0.0, 20e-9, 40e-9])
    div = np.array([0.3e-9, 20.3e-9, 40.3e-9])
    assert measure.pair_edges(ref, div) == pytest.approx([0.3e-9] * 3)
    assert measure.pair_edges(div, ref) == pytest.approx([-0.3e-9] * 3)


def test_pair_edges_rejects_empty():
    with pytest.raises(measure.MeasureError):
        measure.pair_edges([], [1.0])


def test_ac_response_checks():
    """An .ac run's arrays come back as given; a short, garbled or zero input fails."""
    from ge.measure import MeasureError, ac_response
    f = np.array([1e5, 1e6])
    v = np.array([1 + 0.1j, 0.9 - 0.2j])
    i = np.array([1e-6j, 2e-6j])
    got_f, got_v, got_i = ac_response(f, v, i, at_least=2)
    assert np.array_equal(got_f, f) and np.array_equal(got_v, v) and np.array_equal(got_i, i)
    with pytest.raises(MeasureError):
        ac_response(f[:1], v[:1], i[:1], at_least=2)      # one point where two are needed
    with pytest.raises(MeasureError):
        ac_response(f, v[:1], i)                           # unequal lengths
    with pytest.raises(MeasureError):
        ac_response(f, np.array([1, 0j]), i)               # a zero voltage
    with pytest.raises(MeasureError):
        ac_response(f, v, np.array([np.nan, 1j]))          # a garbled current
    with pytest.raises(MeasureError):
        ac_response(-f, v, i)                              # negative frequencies
