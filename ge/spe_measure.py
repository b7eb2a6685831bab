# ============================================================================
# spe_measure.py: charge balance and sign threshold from pump waveforms
# ============================================================================
"""Figures of the spe bench from its waveforms.

Offsets are div minus ref edge times (positive: ref leads, the pump sources
charge into vctrl). Charges are into vctrl, in coulombs.
"""
# icp[2:0] to the pump's nominal current (A) at ib = 10 uA
from model.icp_table import UNITS as ICP_UNITS  # noqa: E402  (the one table: units of ib / 10)
# The charges come from node voltages with the pump's own 0.25 to 0.5 pF on
# vctrl (read at 1 MHz) beside C2's 1.4 pF; a 25% band still fails a pump
# that delivers 58% of I_cp, or twice it.
SLOPE_TOLERANCE = 0.25
import numpy as np

from ge.measure import MeasureError, _check


def cycle_charges(t, current, starts, period):
    """Charge of current (amperes, into the node) over [start, start + period) for each start."""
    t, current = _check(t, current)
    starts = np.asarray(starts, dtype=float)
    if starts.ndim != 1 or starts.size == 0:
        raise MeasureError("no cycle starts")
    if not period > 0:
        raise MeasureError("period must be positive")
    out = []
    for start in starts:
        stop = start + period
        if start < t[0] or stop > t[-1]:
            raise MeasureError(f"cycle {start:.3e}..{stop:.3e} s outside the waveform")
        inside = (t > start) & (t < stop)
        tt = np.concatenate(([start], t[inside], [stop]))
        ii = np.concatenate(([np.interp(start, t, current)], current[inside],
                             [np.interp(stop, t, current)]))
        out.append(np.trapezoid(ii, tt))
    return np.array(out)


def filter_charges(t, v_top, v_mid, times, c_top, c_mid):
    """Charge (C) into a two-capacitor filter between consecutive sample times.

    v_top is the node of c_top (vctrl, C2) and v_mid that of c_mid (the node
    between R1 and C1); the charge between times a and b is
    c_top (v_top(b) - v_top(a)) + c_mid (v_mid(b) - v_mid(a)).
    """
    t, v_top = _check(t, v_top)
    _, v_mid = _check(t, v_mid)
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < 2 or np.any(np.diff(times) <= 0):
        raise MeasureError("need two or more rising sample times")
    if times[0] < t[0] or times[-1] > t[-1]:
        raise MeasureError("sample times outside the waveform")
    if not (c_top > 0 and c_mid > 0):
        raise MeasureError("filter capacitances must be positive")
    vt = np.interp(times, t, v_top)
    vm = np.interp(times, t, v_mid)
    return c_top * np.diff(vt) + c_mid * np.diff(vm)


def worst_follow_error(t, v_a, v_b, windows):
    """Largest |v_a - v_b| (V) inside the windows [(start, stop), ...]."""
    t, v_a = _check(t, v_a)
    _, v_b = _check(t, v_b)
    if len(windows) == 0:
        raise MeasureError("no windows")
    worst = 0.0
    for start, stop in windows:
        if not (t[0] <= start < stop <= t[-1]):
            raise MeasureError(f"window {start:.3e}..{stop:.3e} s outside the waveform")
        inside = (t >= start) & (t <= stop)
        d = np.concatenate(([np.interp(start, t, v_a - v_b)], (v_a - v_b)[inside],
                            [np.interp(stop, t, v_a - v_b)]))
        worst = max(worst, float(np.max(np.abs(d))))
    return worst


def icp_current(code, ib=10e-6):
    """Nominal pump current (A) of icp code 0..7, scaled by the bias current ib."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < len(ICP_UNITS)):
        raise MeasureError(f"icp code {code!r} is not 0..7")
    if not ib > 0:
        raise MeasureError("bias current must be positive")
    return ICP_UNITS[code] * ib / 10


def zero_charge_offset(offsets, charges, current=None, tolerance=SLOPE_TOLERANCE):
    """Offset (s) where the straight line through (offset, charge) crosses zero.

    The slope is the pump current; with current given, a slope off by more
    than tolerance (a share) or of the wrong sign fails. Returns (offset, slope).
    """
    x = np.asarray(offsets, dtype=float)
    y = np.asarray(charges, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasureError("need two or more offsets with one charge each")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError("offsets or charges hold nan or inf")
    if np.ptp(x) == 0:
        raise MeasureError("offsets must differ")
    slope, icept = np.polyfit(x, y, 1)
    if slope <= 0:
        raise MeasureError(f"charge falls with offset (slope {slope:.3e} A): up and dn swapped")
    if current is not None and abs(slope / current - 1) > tolerance:
        raise MeasureError(f"charge slope {slope:.3e} A is not the pump current {current:.3e} A")
    return -icept / slope, slope


def sign_threshold(offsets, signs):
    """Offset where sign (1: ref leads) turns from 0 to 1, from a sweep of decisions.

    The decisions are sorted by offset; the threshold is the point that
    best splits them into 0 below and 1 above (fewest disagreeing), taken
    midway between its neighbours.
    """
    x = np.asarray(offsets, dtype=float)
    s = np.asarray(signs)
    if x.ndim != 1 or x.shape != s.shape or x.size < 2:
        raise MeasureError("need two or more offsets with one decision each")
    if not np.all(np.isfinite(x)):
        raise MeasureError("offsets hold nan or inf")
    if not np.all(np.isin(s, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    order = np.argsort(x, kind="stable")
    x, s = x[order], s[order].astype(int)
    if s.min() == s.max():
        raise MeasureError(f"sign never changes over {x[0]:.3e}..{x[-1]:.3e} s")
    # errors if the split sits after index k: ones below plus zeros from k on
    ones_below = np.concatenate(([0], np.cumsum(s)))
    zeros_above = np.concatenate((np.cumsum((1 - s)[::-1])[::-1], [0]))
    errors = ones_below + zeros_above
    k = int(np.argmin(errors[1:-1])) + 1
    return 0.5 * (x[k - 1] + x[k])


def worst_abs(values):
    """Largest absolute value of a set of figures."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("no figures, or nan among them")
    return float(np.max(np.abs(v)))


def centre_code(zero0, zero_code, code, threshold, lo=-64, hi=63):
    """ofs code that moves the zero-charge offset onto threshold.

    zero0 and zero_code are the zero-charge offsets at ofs = 0 and ofs = code
    (the bleed is linear in the code).
    """
    vals = np.array([zero0, zero_code, threshold], dtype=float)
    if not np.all(np.isfinite(vals)) or code == 0:
        raise MeasureError("need finite offsets and a non-zero code")
    step = (zero_code - zero0) / code
    if step == 0:
        raise MeasureError("ofs does not move the zero-charge offset")
    return int(np.clip(np.rint((threshold - zero0) / step), lo, hi)), step


def bleed_zero(zero0, bleed, slope, period):
    """Zero-charge offset (s) with a DC bleed current bleed (A, into vctrl) added.

    A pump whose charge line is slope (A) x (offset - zero0) gains bleed x
    period each cycle, so its zero moves to zero0 - bleed x period / slope
    (a sourcing bleed moves it towards div leading).
    """
    vals = np.array([zero0, bleed, slope, period], dtype=float)
    if not np.all(np.isfinite(vals)):
        raise MeasureError("zero, bleed, slope or period hold nan or inf")
    if not slope > 0:
        raise MeasureError(f"charge slope {slope:.3e} A must be positive")
    if not period > 0:
        raise MeasureError("period must be positive")
    return zero0 - bleed * period / slope


def _crossing(t, v, level, rising, start, stop):
    """Time (s) of the first crossing of level in [start, stop], linearly
    interpolated; rising or falling."""
    inside = np.where((t[:-1] >= start) & (t[:-1] < stop))[0]
    a, b = v[inside] - level, v[inside + 1] - level
    hits = inside[(a < 0) & (b >= 0)] if rising else inside[(a > 0) & (b <= 0)]
    if hits.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V "
                           f"in {start:.4e}..{stop:.4e} s")
    i = hits[0]
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    if tc > stop:
        raise MeasureError(f"crossing of {level:.3g} V after {stop:.4e} s")
    return float(tc)


def edge_offsets(t, ref, div, level, windows):
    """div minus ref (s): the first rising crossings of level by div and ref in
    each window (start, stop), read at the PFD's own inputs."""
    t, ref = _check(t, ref)
    _, div = _check(t, div)
    if len(windows) == 0:
        raise MeasureError("no windows")
    out = []
    for start, stop in windows:
        if not (t[0] <= start < stop <= t[-1]):
            raise MeasureError(f"window {start:.3e}..{stop:.3e} s outside the waveform")
        out.append(_crossing(t, div, level, True, start, stop)
                   - _crossing(t, ref, level, True, start, stop))
    return np.array(out)


def both_on_time(t, up, dn, level, start, stop):
    """Time (s) that up and dn are both above level in one PFD cycle: from the
    later of their rises to the earlier of their falls after it."""
    t, up = _check(t, up)
    _, dn = _check(t, dn)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError(f"window {start:.3e}..{stop:.3e} s outside the waveform")
    on = max(_crossing(t, up, level, True, start, stop), _crossing(t, dn, level, True, start, stop))
    off = min(_crossing(t, up, level, False, on, stop), _crossing(t, dn, level, False, on, stop))
    return off - on


# ----------------------------------------------------------------------------
# frequency detection (the pfd bench)
# ----------------------------------------------------------------------------
def tristate_times(ref_edges, div_edges, windows):
    """Net time (s) that an ideal tri-state PFD pumps up, less the time it pumps
    down, inside each window (start, stop).

    The ideal PFD: a reference edge sets up unless dn is set, which it clears;
    a divider edge sets dn unless up is set, which it clears; each flop holds
    its state until then, whatever its clock does. Edges at the same instant
    cancel. It starts idle before the first edge.
    """
    ref = np.asarray(ref_edges, dtype=float)
    div = np.asarray(div_edges, dtype=float)
    if ref.ndim != 1 or div.ndim != 1 or not (np.all(np.isfinite(ref)) and np.all(np.isfinite(div))):
        raise MeasureError("edge times must be finite 1-D arrays")
    if len(windows) == 0:
        raise MeasureError("no windows")
    for start, stop in windows:
        if not start < stop:
            raise MeasureError(f"window {start:.3e}..{stop:.3e} s is empty")
    events = sorted([(t, +1) for t in ref] + [(t, -1) for t in div])
    # state in force from each event's time: -1, 0 or +1
    times, states, state = [], [], 0
    for t, kind in events:
        state = 0 if state == -kind else (kind if state == 0 else state)
        times.append(t)
        states.append(state)
    bounds = times + [np.inf]
    out = []
    for start, stop in windows:
        total = 0.0
        for k, s in enumerate(states):
            a, b = max(bounds[k], start), min(bounds[k + 1], stop)
            if b > a:
                total += s * (b - a)
        out.append(total)
    return np.array(out)


def charge_ratios(charges, ideal_times, current):
    """Each charge (C) against the ideal tri-state PFD's charge, current x its
    net up time; 1 is a PFD that pumps as a tri-state PFD does, a negative
    ratio one that pumps the wrong way."""
    q = np.asarray(charges, dtype=float)
    x = np.asarray(ideal_times, dtype=float)
    if q.ndim != 1 or q.shape != x.shape or q.size == 0:
        raise MeasureError("need one ideal time for each charge")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(x))):
        raise MeasureError("charges or ideal times hold nan or inf")
    if not current > 0:
        raise MeasureError("the pump current must be positive")
    if np.any(np.abs(x) < 0.5e-9):
        raise MeasureError("a point whose ideal net up time is under 0.5 ns judges no sign")
    return q / (current * x)


def wrong_signs(ratios):
    """How many ratios are not positive: charge of the wrong sign, or none."""
    r = np.asarray(ratios, dtype=float)
    if r.size == 0 or not np.all(np.isfinite(r)):
        raise MeasureError("no ratios, or nan among them")
    return int(np.sum(r <= 0))


def wrong_points(ratios, tolerance=SLOPE_TOLERANCE):
    """How many ratios lie outside 1 +- tolerance (a wrong sign, or a charge far
    from the pump's current times the ideal time)."""
    r = np.asarray(ratios, dtype=float)
    if r.size == 0 or not np.all(np.isfinite(r)):
        raise MeasureError("no ratios, or nan among them")
    return int(np.sum(np.abs(r - 1) > tolerance))
