# ============================================================================
# test_loop_figures.py: known answers for phase_error_ps, freq_error_ppm, power_mw
# ============================================================================
import numpy as np
import pytest

from ge import loop_measure, measure

VDD = 1.8
F_REF = 50e6
STEP = 5e-12


def pulses(t, edges, width=4e-9, edge=50e-12):
    """Pulses with linear edges whose rising crossing of VDD/2 is at each edge time."""
    v = np.zeros_like(t)
    for e in edges:
        rise = np.clip((t - e) / edge + 0.5, 0.0, 1.0)
        fall = np.clip((e + width - t) / edge + 0.5, 0.0, 1.0)
        v = np.maximum(v, VDD * np.minimum(rise, fall))
    return v


def run(errors, n=20, f_scale=1.0, current=None, cycles=40):
    """Reference edges every 20 ns; divider edges counting n output periods of
    n * 50 MHz * f_scale, each moved by errors[k % len(errors)] (div minus ref);
    the mod bus holds n."""
    t_out = 1.0 / (n * F_REF * f_scale)
    ref_edges = 3e-9 + np.arange(cycles) / F_REF
    div_edges = 3e-9 + np.arange(cycles) * n * t_out
    div_edges = div_edges + np.resize(np.asarray(errors, dtype=float), cycles)
    stop = ref_edges[-1] + 10e-9
    t = np.arange(0.0, stop, STEP)
    bits = [np.full_like(t, VDD * ((n >> bit) & 1)) for bit in range(4, -1, -1)]
    supply = np.full_like(t, 5e-3) if current is None else current(t)
    return t, pulses(t, ref_edges), pulses(t, div_edges), bits, supply, ref_edges


def test_phase_error_is_the_largest_size_not_the_mean():
    # +10 ps and -70 ps in turn: mean -30, largest 70
    t, ref, div, bits, cur, _ = run([10e-12, -70e-12])
    figures = loop_measure.lock_figures(t, ref, div, bits, cur, VDD, 1000e6)
    assert figures["phase_error_ps"] == pytest.approx(70, abs=3)
    assert figures["phase_error_mean_ps"] == pytest.approx(-30, abs=3)


def test_phase_error_in_both_orders_and_signs():
    for errors in ([-70e-12, 10e-12], [70e-12, -10e-12], [-10e-12, 70e-12]):
        t, ref, div, bits, cur, _ = run(errors)
        figures = loop_measure.lock_figures(t, ref, div, bits, cur, VDD, 1000e6)
        assert figures["phase_error_ps"] == pytest.approx(70, abs=3)


def test_phase_error_only_over_the_last_cycles():
    # a large error in the first cycles, before the 32-cycle window
    errors = np.full(40, 20e-12)
    errors[:5] = 500e-12
    t, ref, div, bits, cur, _ = run(errors)
    figures = loop_measure.lock_figures(t, ref, div, bits, cur, VDD, 1000e6)
    assert figures["phase_error_ps"] == pytest.approx(20, abs=3)


def test_frequency_error_known_offsets():
    for ppm in (100.0, -250.0):
        t, ref, div, bits, cur, _ = run([0.0], f_scale=1 + ppm * 1e-6)
        figures = loop_measure.lock_figures(t, ref, div, bits, cur, VDD, 1000e6)
        assert figures["freq_error_ppm"] == pytest.approx(abs(ppm), rel=0.02)
        assert figures["f_out_mhz"] == pytest.approx(1000 * (1 + ppm * 1e-6), rel=1e-6)


def test_power_known_answer_inside_the_window():
    # 5 mA from the supply in the lock window, 20 mA before it
    def current(t):
        return np.where(t < 3e-9 + 7 / F_REF, 20e-3, 5e-3)
    t, ref, div, bits, cur, _ = run([0.0], current=current)
    figures = loop_measure.lock_figures(t, ref, div, bits, cur, VDD, 1000e6)
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_average_power_sign_and_size():
    t = np.linspace(0.0, 100e-9, 1001)
    current = np.where(t < 50e-9, 2e-3, 6e-3)
    assert measure.average_power(t, current, 1.8, 0.0, 100e-9) == pytest.approx(7.2e-3, rel=1e-3)
    assert measure.average_power(t, current, 1.8, 60e-9, 100e-9) == pytest.approx(10.8e-3)
    assert measure.average_power(t, -current, 1.8, 0.0, 40e-9) == pytest.approx(-3.6e-3)


def test_missing_or_garbled_waves_fail():
    t, ref, div, bits, cur, _ = run([0.0])
    with pytest.raises(measure.MeasureError):
        loop_measure.lock_figures(t, ref, np.zeros_like(div), bits, cur, VDD, 1000e6)
    bad = cur.copy()
    bad[-100] = np.nan
    with pytest.raises(measure.MeasureError):
        loop_measure.lock_figures(t, ref, div, bits, bad, VDD, 1000e6)
    with pytest.raises(measure.MeasureError):
        loop_measure.lock_figures(t, ref[:-1], div, bits, cur, VDD, 1000e6)
    half = [np.full_like(t, VDD / 2)] + bits[1:]
    with pytest.raises(measure.MeasureError):
        loop_measure.lock_figures(t, ref, div, half, cur, VDD, 1000e6)
    with pytest.raises(measure.MeasureError):
        measure.average_power(t, cur, VDD, t[-1] - 1e-9, t[-1] + 1e-9)
