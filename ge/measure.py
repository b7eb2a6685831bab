# ============================================================================
# measure.py: edge, frequency, duty and power measurements
# ============================================================================
import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the asked figure."""


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def ac_response(freqs, voltage, current, at_least=1, name="voltage"):
    """An .ac run's frequencies, node voltage and current as arrays.

    Fails unless there are at_least frequencies, all positive, with a finite,
    non-zero complex voltage and a finite complex current at each.
    """
    freqs = np.asarray(freqs, dtype=float)
    voltage = np.asarray(voltage, dtype=complex)
    current = np.asarray(current, dtype=complex)
    if freqs.ndim != 1 or freqs.size < at_least or voltage.shape != freqs.shape \
            or current.shape != freqs.shape:
        raise MeasureError(f"need the {name} and the current at {at_least} or more frequencies")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))) \
            or np.any(voltage == 0):
        raise MeasureError(f"the {name} or the current is not a finite, non-zero number")
    if np.any(freqs <= 0):
        raise MeasureError("frequencies must be positive")
    return freqs, voltage, current


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated; edge is rise or fall."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    t, v = _check(t, v)
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency_lsq(edges):
    """Frequency from a least-squares line through successive edge times."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise MeasureError("need three or more edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must increase")
    n = np.arange(edges.size)
    slope, _ = np.polyfit(n, edges, 1)
    return 1.0 / slope


def duty(t, v, level):
    """Mean share of each whole period spent above level, from rise to rise."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    if rises.size < 2:
        raise MeasureError("need two rising edges")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise MeasureError("not one falling edge in a period")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def average_power(t, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop]; current flows out of the supply."""
    t, current = _check(t, current)
    if not start < stop or start < t[0] or stop > t[-1]:
        raise MeasureError("window outside the waveform")
    grid = np.linspace(start, stop, 20001)
    i = np.interp(grid, t, current)
    return float(volts * np.trapezoid(i, grid) / (stop - start))


def pair_edges(ref, div):
    """Pair each reference edge with the nearest divider edge; return div - ref times."""
    ref = np.asarray(ref, dtype=float)
    div = np.asarray(div, dtype=float)
    if ref.size == 0 or div.size == 0:
        raise MeasureError("no edges to pair")
    idx = np.searchsorted(div, ref)
    idx = np.clip(idx, 1, div.size - 1) if div.size > 1 else np.zeros_like(idx)
    left = div[idx - 1] if div.size > 1 else div[idx]
    right = div[idx]
    near = np.where(np.abs(ref - left) < np.abs(right - ref), left, right)
    return near - ref
