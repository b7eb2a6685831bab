# ============================================================================
# loop_measure.py: lock figures from a loop run's waveforms
# ============================================================================
import numpy as np

from ge import measure

F_REF = 50e6


def lock_window(ref_edges, cycles=32):
    """Start and end of the last whole reference cycles of a run."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < cycles + 1:
        raise measure.MeasureError(f"need {cycles + 1} reference edges, got {ref_edges.size}")
    return ref_edges[-cycles - 1], ref_edges[-1]


def phase_errors(ref_edges, div_edges, start, stop):
    """div minus ref time at the PFD for each reference edge in [start, stop]."""
    ref = np.asarray(ref_edges, dtype=float)
    ref = ref[(ref >= start) & (ref <= stop)]
    errors = measure.pair_edges(ref, div_edges)
    if np.any(np.abs(errors) > 0.5 / F_REF):
        raise measure.MeasureError("a reference edge has no divider edge within half a cycle")
    return errors


def settled_drift(ref_edges, div_edges, cycles=32):
    """Mean error (div minus ref) of the last `cycles` reference edges minus
    that of the `cycles` edges before them: near zero once a run has settled."""
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < 2 * cycles:
        raise measure.MeasureError(f"need {2 * cycles} reference edges, got {ref.size}")
    last = phase_errors(ref[-cycles:], div_edges, ref[-cycles], ref[-1])
    before = phase_errors(ref[-2 * cycles:-cycles], div_edges, ref[-2 * cycles],
                          ref[-cycles - 1])
    return float(np.mean(last) - np.mean(before))


def settling_time(ref_edges, div_edges, limit, cycles=32):
    """End of the first `cycles`-edge window from which on every window's mean error
    (div minus ref) lies within `limit` of the window's before it, to the run's end.

    The windows end at each reference edge in turn; settled_drift is the last
    one. None when the last window does not meet it, or a reference edge has
    no divider edge within half a cycle in the windows read.
    """
    ref = np.asarray(ref_edges, dtype=float)
    if ref.size < 2 * cycles:
        raise measure.MeasureError(f"need {2 * cycles} reference edges, got {ref.size}")
    errors = measure.pair_edges(ref, div_edges)
    sums = np.concatenate(([0.0], np.cumsum(errors)))
    ends = np.arange(2 * cycles, ref.size + 1)           # window [end - cycles, end)
    last = (sums[ends] - sums[ends - cycles]) / cycles
    before = (sums[ends - cycles] - sums[ends - 2 * cycles]) / cycles
    near = np.array([np.all(np.abs(errors[e - 2 * cycles:e]) <= 0.5 / F_REF) for e in ends])
    good = (np.abs(last - before) <= limit) & near
    if not good[-1]:
        return None
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else bad[-1] + 1
    return float(ref[ends[first] - 1])


def output_frequency(div_edges, words):
    """Output frequency from divider edges and the moduli that they counted.

    words[j] is the modulus of the cycle that starts at div_edges[j]; a
    least-squares line through (cumulative output cycles, edge time) gives
    the output period.
    """
    div_edges = np.asarray(div_edges, dtype=float)
    words = np.asarray(words, dtype=float)
    if div_edges.size < 3 or words.size != div_edges.size - 1:
        raise measure.MeasureError("need three divider edges and a word for each cycle")
    if np.any(words < 1):
        raise measure.MeasureError("a modulus below one")
    cycles = np.concatenate(([0.0], np.cumsum(words)))
    slope, _ = np.polyfit(cycles, div_edges, 1)
    return 1.0 / slope


def _window_frequency(t, div_edges, mod_bits, vdd, f_target, start, stop):
    """freq_error_ppm and f_out_mhz from the divider's edges between start and stop
    (half a reference cycle either side) and the moduli they counted."""
    window = div_edges[(div_edges >= start - 0.5 / F_REF) & (div_edges <= stop + 0.5 / F_REF)]
    words = word_at(t, mod_bits, window[:-1] - 2e-9, vdd)
    f_out = output_frequency(window, words)
    return {"freq_error_ppm": float(abs(f_out / f_target - 1.0) * 1e6),
            "f_out_mhz": float(f_out / 1e6)}


def lock_frequency(t, ref, div, mod_bits, vdd, f_target, cycles=32):
    """freq_error_ppm and f_out_mhz over the last reference cycles, from the divider's
    edges and the moduli they counted; no phase pairing, so it reads an unlocked run too."""
    level = vdd / 2
    ref_edges = measure.crossings(t, ref, level, "rise")
    div_edges = measure.crossings(t, div, level, "rise")
    start, stop = lock_window(ref_edges, cycles)
    return _window_frequency(t, div_edges, mod_bits, vdd, f_target, start, stop)


def lock_figures(t, ref, div, mod_bits, current, vdd, f_target, cycles=32):
    """phase_error_ps, freq_error_ppm and power_mw over the last reference cycles."""
    level = vdd / 2
    ref_edges = measure.crossings(t, ref, level, "rise")
    div_edges = measure.crossings(t, div, level, "rise")
    start, stop = lock_window(ref_edges, cycles)
    errors = phase_errors(ref_edges, div_edges, start, stop)
    power = measure.average_power(t, current, vdd, start, stop)
    return {
        "phase_error_ps": float(np.max(np.abs(errors)) * 1e12),
        "phase_error_mean_ps": float(np.mean(errors) * 1e12),
        **_window_frequency(t, div_edges, mod_bits, vdd, f_target, start, stop),
        "power_mw": float(power * 1e3),
    }


def _last_before(edges, times):
    """Index of the last edge at or before each time (-1 where none)."""
    return np.searchsorted(np.asarray(edges, dtype=float), times, side="right") - 1


def clock_to_divider(clock_edges, div_edges):
    """Median delay from the clock edge that ends a count to the divider edge."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    index = _last_before(clock_edges, div_edges)
    keep = index >= 0
    if not np.any(keep):
        raise measure.MeasureError("no clock edge before a divider edge")
    return float(np.median(div_edges[keep] - clock_edges[index[keep]]))


def word_at(t, bit_waves, times, vdd):
    """Value of a bus (MSB first) sampled at the given times."""
    value = np.zeros(len(times), dtype=int)
    for wave in bit_waves:
        level = np.interp(times, t, wave)
        if np.any(np.abs(level - vdd / 2) < 0.2 * vdd):
            raise measure.MeasureError("a bus bit is between levels where it is read")
        value = 2 * value + (level > vdd / 2)
    return value


def count_check(t, clock, div, mod_bits, vdd, setup=2e-9):
    """Clock edges counted in each divider cycle against the modulus word.

    The word present just before divider edge j is the one that edge latches,
    and it sets the cycle from edge j to edge j+1.
    """
    clock_edges = measure.crossings(t, clock, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    if div_edges.size < 3:
        raise measure.MeasureError("need three divider edges")
    ends = _last_before(clock_edges, div_edges)
    if np.any(ends < 0):
        div_edges, ends = div_edges[ends >= 0], ends[ends >= 0]
    counts = np.diff(ends)
    words = word_at(t, mod_bits, div_edges[:-1] - setup, vdd)
    return {"cycles": int(counts.size), "errors": int(np.sum(counts != words)),
            "counts": counts, "words": words}


def correction_check(t, ref, div, vctrl, vx, vdd, c1, c2, span=18e-9, least=60e-12):
    """Sign of the filter's charge after each PFD comparison against the phase error.

    A divider edge that lags its reference edge (error > 0) must add charge.
    Errors smaller than `least` (the static phase error's limit) are not judged.
    """
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    ref_edges = ref_edges[(ref_edges - 2e-9 > t[0]) & (ref_edges + span < t[-1])]
    if ref_edges.size == 0:
        raise measure.MeasureError("no whole comparison in the run")
    errors = measure.pair_edges(ref_edges, div_edges)
    before = ref_edges - 2e-9
    after = ref_edges + span
    charge = (c1 * (np.interp(after, t, vx) - np.interp(before, t, vx))
              + c2 * (np.interp(after, t, vctrl) - np.interp(before, t, vctrl)))
    judged = np.abs(errors) >= least
    wrong = judged & (np.sign(charge) != np.sign(errors))
    return {"cycles": int(np.sum(judged)), "errors": int(np.sum(wrong)),
            "lagging": int(np.sum(judged & (errors > 0))),
            "leading": int(np.sum(judged & (errors < 0))),
            "phase_errors": errors, "charge": charge, "ref_edges": ref_edges}


def cycle_average(t, v, centres, period=1.0 / F_REF):
    """v averaged over [c - period/2, c + period/2) around each centre."""
    t, v = measure._check(t, v)
    centres = np.asarray(centres, dtype=float)
    if centres.size == 0:
        raise measure.MeasureError("no cycle to average")
    if centres.min() - period / 2 < t[0] or centres.max() + period / 2 > t[-1]:
        raise measure.MeasureError("a cycle reaches outside the waveform")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    return (np.interp(centres + period / 2, t, area)
            - np.interp(centres - period / 2, t, area)) / period


def model_error_pct(v_tran, v_model, step, settled=32, before=4, start=None):
    """RMS of model minus transistors over the step, as a share of the step's excursion.

    v_tran and v_model hold vctrl averaged over each reference cycle from the
    same first edge; the step acts from cycle `step`. The excursion is the
    transistors' mean over the last `settled` cycles minus their mean over the
    `before` cycles before the step, or minus `start` (the preset vctrl) where
    given, which lets the step act from cycle 0.
    """
    v_tran = np.asarray(v_tran, dtype=float)
    v_model = np.asarray(v_model, dtype=float)
    if v_tran.shape != v_model.shape or v_tran.ndim != 1:
        raise measure.MeasureError("transistor and model series differ in length")
    if start is not None:
        before = 0
    if not (before <= step <= v_tran.size - settled):
        raise measure.MeasureError(f"step at cycle {step} leaves too few cycles around it")
    if not (np.all(np.isfinite(v_tran)) and np.all(np.isfinite(v_model))):
        raise measure.MeasureError("a series holds nan or inf")
    origin = float(start) if start is not None else np.mean(v_tran[step - before:step])
    excursion = np.mean(v_tran[-settled:]) - origin
    if abs(excursion) < 1e-4:
        raise measure.MeasureError(f"the step moved vctrl by {excursion * 1e3:.3f} mV only")
    rms = np.sqrt(np.mean((v_model[step:] - v_tran[step:]) ** 2))
    return float(100.0 * rms / abs(excursion))
