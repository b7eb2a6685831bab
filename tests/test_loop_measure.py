# ============================================================================
# test_loop_measure.py: lock figures on waveforms with known answers
# ============================================================================
import numpy as np
import pytest

from ge import loop_measure, measure

VDD = 1.8


def clock(t, period, delay, duty_share=0.5):
    phase = ((t - delay) / period) % 1.0
    return np.where(phase < duty_share, VDD, 0.0)


def locked_run(n=19.8, div_offset=40e-12, f_scale=1.0, stop=1.0e-6, step=5e-12):
    """Reference at 50 MHz; a divider that counts 19/20 per a first-order accumulator, on an
    output clock of n * 50 MHz * f_scale; the divider edge is shifted by the residue and
    div_offset, as a perfectly cancelled loop would see it."""
    t = np.arange(0.0, stop, step)
    ref = clock(t, 20e-9, 3e-9)
    t_out = 1.0 / (n * 50e6 * f_scale)
    whole, residue, words, edges = int(n), 0.0, [], []
    cycles = 0
    for k in range(int(stop * 50e6) + 2):
        edges.append(3e-9 + div_offset + cycles * t_out)
        residue += n - whole
        carry = int(residue >= 1.0 - 1e-12)
        residue -= carry
        words.append(whole + carry)
        cycles += whole + carry
    # the DTC would delay the reference by the residue; here the reference is
    # ideal, so the test removes the residue from the divider edges instead
    edges = np.array(edges)
    div = np.zeros_like(t)
    for e in edges:
        div[(t >= e) & (t < e + 4e-9)] = VDD
    bits = []
    for bit in range(4, -1, -1):
        wave = np.zeros_like(t)
        for j, e in enumerate(edges[:-1]):
            wave[(t >= e - 10e-9) & (t < edges[j + 1] - 10e-9)] = VDD * ((words[j] >> bit) & 1)
        bits.append(wave)
    current = np.full_like(t, 5e-3)
    return t, ref, div, bits, current


def test_known_lock_figures():
    t, ref, div, bits, current = locked_run(n=20.0)
    figures = loop_measure.lock_figures(t, ref, div, bits, current, VDD, 1000e6)
    assert figures["phase_error_ps"] == pytest.approx(40, abs=6)
    assert figures["phase_error_mean_ps"] == pytest.approx(40, abs=6)
    assert figures["freq_error_ppm"] < 5
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_sign_of_phase_error_follows_divider_lag():
    t, ref, div, bits, current = locked_run(n=20.0, div_offset=-80e-12)
    figures = loop_measure.lock_figures(t, ref, div, bits, current, VDD, 1000e6)
    assert figures["phase_error_mean_ps"] == pytest.approx(-80, abs=6)
    assert figures["phase_error_ps"] == pytest.approx(80, abs=6)


def test_output_frequency_counts_fractional_moduli():
    t_out = 1.0 / 990e6
    words = [19, 20, 20, 20, 20] * 8
    edges = np.concatenate(([0.0], np.cumsum(words))) * t_out
    assert loop_measure.output_frequency(edges, words) == pytest.approx(990e6, rel=1e-9)
    with pytest.raises(measure.MeasureError):
        loop_measure.output_frequency(edges, words[:-1])
    with pytest.raises(measure.MeasureError):
        loop_measure.output_frequency(edges, [0] * len(words))


def test_frequency_error_catches_a_wrong_target():
    t, ref, div, bits, current = locked_run(n=20.0, f_scale=1.0)
    figures = loop_measure.lock_figures(t, ref, div, bits, current, VDD, 990e6)
    assert figures["freq_error_ppm"] == pytest.approx(1e6 * (1000 / 990 - 1), rel=1e-3)


def test_worst_error_is_found_in_either_order():
    ref = np.arange(40) * 20e-9
    for first, second in ((10e-12, -70e-12), (-70e-12, 10e-12)):
        div = ref + first
        div[-3] = ref[-3] + second
        errors = loop_measure.phase_errors(ref, div, ref[-33], ref[-1])
        assert np.max(np.abs(errors)) == pytest.approx(70e-12)


def test_short_or_missing_input_fails():
    t, ref, div, bits, current = locked_run(n=20.0, stop=0.3e-6)
    with pytest.raises(measure.MeasureError):
        loop_measure.lock_figures(t, ref, div, bits, current, VDD, 1000e6)
    ref_edges = np.arange(40) * 20e-9
    with pytest.raises(measure.MeasureError):
        loop_measure.phase_errors(ref_edges, ref_edges[:5], ref_edges[-33], ref_edges[-1])
    with pytest.raises(measure.MeasureError):
        loop_measure.phase_errors(ref_edges, [], ref_edges[-33], ref_edges[-1])


def divided_run(mods, period=1e-9, delay=150e-12, step=5e-12, words=None):
    """A clock and a divider that counts the given moduli, with mod words launched 10 ns in."""
    words = mods if words is None else words
    edges = np.cumsum([0] + list(mods))
    stop = (edges[-1] + 3) * period
    t = np.arange(0.0, stop, step)
    clock = np.where(((t / period) % 1.0) < 0.5, VDD, 0.0)
    clock_edges = np.arange(0, edges[-1] + 3) * period
    div = np.zeros_like(t)
    for start in edges:
        rise = clock_edges[start] + delay
        div[(t >= rise) & (t < rise + 4 * period)] = VDD
    bits = []
    for bit in range(4, -1, -1):
        wave = np.zeros_like(t)
        for j, start in enumerate(edges[:-1]):
            # word for cycle j+1 launched 10 ns after divider edge j
            launch = clock_edges[start] + 10e-9
            value = words[j + 1] if j + 1 < len(words) else words[-1]
            wave[t >= launch] = VDD if (value >> bit) & 1 else 0.0
        first = (words[0] >> bit) & 1
        wave[t < clock_edges[0] + 10e-9] = VDD if first else 0.0
        bits.append(wave)
    return t, clock, div, bits


def test_count_check_passes_a_right_divider():
    mods = [19, 20, 19, 20, 20, 19, 20, 19]
    t, clock, div, bits = divided_run(mods)
    result = loop_measure.count_check(t, clock, div, bits, VDD)
    assert result["cycles"] == len(mods) - 1
    assert result["errors"] == 0


def test_count_check_catches_a_miscount_and_a_late_word():
    mods = [19, 20, 19, 20, 20, 19, 20, 19]
    wrong = list(mods)
    wrong[3] = 21
    t, clock, div, bits = divided_run(wrong, words=mods)
    assert loop_measure.count_check(t, clock, div, bits, VDD)["errors"] == 1
    late = [mods[0]] + mods[:-1]
    t, clock, div, bits = divided_run(late, words=mods)
    assert loop_measure.count_check(t, clock, div, bits, VDD)["errors"] >= 4


def test_clock_to_divider_delay():
    t, clock, div, _ = divided_run([19, 20, 19, 20], delay=230e-12)
    clock_edges = measure.crossings(t, clock, VDD / 2, "rise")
    div_edges = measure.crossings(t, div, VDD / 2, "rise")
    assert loop_measure.clock_to_divider(clock_edges, div_edges) == pytest.approx(230e-12, abs=6e-12)


def correction_run(error, gain):
    t = np.arange(0.0, 100e-9, 10e-12)
    ref = clock(t, 20e-9, 5e-9)
    div = clock(t, 20e-9, 5e-9 + error)
    edges = 5e-9 + 20e-9 * np.arange(5)
    vx = 0.8 + gain * np.sum([(t > e + 1e-9) * (t - e - 1e-9).clip(0, 1e-9) / 1e-9 for e in edges],
                             axis=0)
    return t, ref, div, vx


def test_correction_sign_right_and_wrong():
    t, ref, div, vx = correction_run(100e-12, 1e-3)
    good = loop_measure.correction_check(t, ref, div, vx, vx, VDD, 17.7e-12, 1.37e-12)
    assert good["cycles"] >= 3 and good["errors"] == 0
    t, ref, div, vx = correction_run(100e-12, -1e-3)
    bad = loop_measure.correction_check(t, ref, div, vx, vx, VDD, 17.7e-12, 1.37e-12)
    assert bad["errors"] == bad["cycles"] >= 3
    t, ref, div, vx = correction_run(-100e-12, -1e-3)
    assert loop_measure.correction_check(t, ref, div, vx, vx, VDD, 17.7e-12,
                                         1.37e-12)["errors"] == 0


def test_correction_judged_from_60_ps_with_signs_counted():
    # 50 ps is inside the static phase error's limit and is not judged
    t, ref, div, vx = correction_run(50e-12, -1e-3)
    small = loop_measure.correction_check(t, ref, div, vx, vx, VDD, 17.7e-12, 1.37e-12)
    assert small["cycles"] == 0 and small["errors"] == 0
    t, ref, div, vx = correction_run(70e-12, 1e-3)
    lag = loop_measure.correction_check(t, ref, div, vx, vx, VDD, 17.7e-12, 1.37e-12)
    assert lag["lagging"] == lag["cycles"] >= 3 and lag["leading"] == 0
    t, ref, div, vx = correction_run(-70e-12, -1e-3)
    lead = loop_measure.correction_check(t, ref, div, vx, vx, VDD, 17.7e-12, 1.37e-12)
    assert lead["leading"] == lead["cycles"] >= 3 and lead["lagging"] == 0
    assert lead["errors"] == 0


def test_bus_between_levels_fails():
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(measure.MeasureError):
        loop_measure.word_at(t, [np.full_like(t, 0.9)], [5e-9], VDD)


# ---------------------------------------------------------------- model agreement
def step_series(cycles=120, step=20, tau=15.0, excursion=0.03, start=0.9):
    k = np.arange(cycles, dtype=float)
    return start + excursion * np.where(k >= step, 1 - np.exp(-(k - step) / tau), 0.0)


def test_cycle_average_known_answers():
    t = np.linspace(0.0, 200e-9, 20001)
    ramp = t * 1e7                      # 10 mV/ns
    centres = np.array([50e-9, 100e-9])
    assert np.allclose(loop_measure.cycle_average(t, ramp, centres), ramp[[5000, 10000]],
                       atol=1e-6)
    square = (np.floor(t / 10e-9) % 2).astype(float)   # 50% duty at 50 MHz
    assert np.allclose(loop_measure.cycle_average(t, square, centres), 0.5, atol=1e-3)
    with pytest.raises(measure.MeasureError):
        loop_measure.cycle_average(t, ramp, [5e-9])


def test_model_error_known_share_both_orders():
    tran = step_series()
    same = loop_measure.model_error_pct(tran, tran.copy(), 20)
    assert same == pytest.approx(0.0, abs=1e-9)
    # a model 10% of the excursion off after the step reads 10%
    fast = step_series(tau=4.0)
    model = fast.copy()
    model[20:] += 0.003
    assert loop_measure.model_error_pct(fast, model, 20) == pytest.approx(10.0, rel=1e-3)
    # a model twice as slow is not hidden by a falling step
    slow = step_series(tau=30.0)
    rising = loop_measure.model_error_pct(tran, slow, 20)
    falling = loop_measure.model_error_pct(2 * 0.9 - tran, 2 * 0.9 - slow, 20)
    assert rising == pytest.approx(falling) and rising > 5.0


def test_model_error_fails_on_bad_series():
    tran = step_series()
    with pytest.raises(measure.MeasureError):
        loop_measure.model_error_pct(tran, tran[:-1], 20)
    with pytest.raises(measure.MeasureError):
        loop_measure.model_error_pct(tran, tran, 110)
    with pytest.raises(measure.MeasureError):
        loop_measure.model_error_pct(np.full(120, 0.9), np.full(120, 0.9), 20)
    bad = tran.copy()
    bad[50] = np.nan
    with pytest.raises(measure.MeasureError):
        loop_measure.model_error_pct(tran, bad, 20)


def test_settled_drift_known_answer_and_sign():
    ref = np.arange(80) / 50e6 + 1e-9
    # errors 40 ps for the first 40 edges, then 45 ps: the last 32 (all at 45)
    # against the 32 before (24 at 40, 8 at 45, mean 41.25) move by +3.75 ps
    errors = np.where(np.arange(80) < 40, 40e-12, 45e-12)
    drift = loop_measure.settled_drift(ref, ref + errors)
    assert drift == pytest.approx(3.75e-12, abs=1e-15)
    # a decaying error reads a negative drift; the sign is div minus ref
    assert loop_measure.settled_drift(ref, ref - errors) == pytest.approx(-3.75e-12, abs=1e-15)
    # settled: no drift whatever the constant error
    assert loop_measure.settled_drift(ref, ref + 50e-12) == pytest.approx(0.0, abs=1e-15)


def test_settled_drift_fails_on_short_or_unpaired_input():
    ref = np.arange(40) / 50e6
    with pytest.raises(measure.MeasureError):
        loop_measure.settled_drift(ref, ref)
    ref = np.arange(80) / 50e6
    with pytest.raises(measure.MeasureError):
        loop_measure.settled_drift(ref, ref[:10])


def test_model_error_from_the_preset_with_the_step_at_cycle_0():
    tran = step_series()[20:]          # the step acts from the first cycle
    start = 0.9                        # the preset vctrl before it
    assert loop_measure.model_error_pct(tran, tran.copy(), 0, start=start) == \
        pytest.approx(0.0, abs=1e-9)
    model = tran + 0.003               # 3 mV against an excursion of about 30 mV
    excursion = np.mean(tran[-32:]) - start
    assert loop_measure.model_error_pct(tran, model, 0, start=start) == \
        pytest.approx(100 * 0.003 / excursion, rel=1e-9)
    # without a start the step cannot sit at cycle 0
    with pytest.raises(measure.MeasureError):
        loop_measure.model_error_pct(tran, model, 0)
    # a preset at the final value leaves no excursion
    with pytest.raises(measure.MeasureError):
        loop_measure.model_error_pct(tran, model, 0, start=float(np.mean(tran[-32:])))


def test_settling_time_known_answer():
    ref = np.arange(200) / 50e6 + 1e-9
    # error decaying from 800 ps with a 20-cycle time constant: a 32-cycle mean
    # from edge s is A e^(-s/20), A = 25 (1 - e^-1.6) / (1 - e^-0.05) = 409 ps, so
    # the drift of the window ending at edge e - 1 is 409 (1 - e^-1.6) e^-((e-64)/20)
    # = 326.6 e^-((e-64)/20) ps: within 10 ps from e = 64 + 20 ln(32.66) = 133.7
    k = np.arange(200)
    errors = 800e-12 * np.exp(-k / 20.0)
    at = loop_measure.settling_time(ref, ref + errors, 10e-12)
    end = int(round((at - 1e-9) * 50e6))
    assert end == 133
    # a limit twice as wide settles 20 ln 2 = 14 cycles sooner
    end2 = int(round((loop_measure.settling_time(ref, ref + errors, 20e-12) - 1e-9) * 50e6))
    assert end - end2 == 14
    # a ramp that never settles: None
    assert loop_measure.settling_time(ref, ref + k * 1e-12, 10e-12) is None
    with pytest.raises(measure.MeasureError):
        loop_measure.settling_time(ref[:40], ref[:40], 10e-12)


def test_lock_frequency_reads_an_unlocked_run():
    # output 1 % fast: the divider slips 0.2 ns a cycle, past half a cycle by the window
    t, ref, div, bits, current = locked_run(f_scale=1.01, stop=1.2e-6)
    got = loop_measure.lock_frequency(t, ref, div, bits, VDD, 990e6)
    assert got["freq_error_ppm"] == pytest.approx(1e4, rel=1e-3)
    assert got["f_out_mhz"] == pytest.approx(999.9, rel=1e-4)
    # the phase, paired with the nearest divider edge, reads far outside lock
    assert loop_measure.lock_figures(t, ref, div, bits, current, VDD,
                                     990e6)["phase_error_ps"] > 5000
