# ============================================================================
# div_measure.py: divider cycle counts against the launched moduli
# ============================================================================
"""Counts input edges in each divider cycle and pairs each cycle with the
modulus that the logic launched during the cycle before it.

A cycle runs from one rising div edge to the next. A word launched during
cycle j (a fixed time after its div edge) must set the length of cycle j+1.
"""
import numpy as np

from ge.measure import MeasureError

# launch offset after a div edge that the contract allows (10 ns +- 3 ns)
LAUNCH_WINDOW = (7e-9, 13e-9)


def _times(name, values, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError(f"{name}: need {least} or more times")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: holds nan or inf")
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name}: times must increase")
    return values


def cycle_counts(clk_rises, div_rises):
    """Input rising edges in [div_j, div_j+1) for every whole div cycle."""
    clk = _times("clk_rises", clk_rises, 2)
    div = _times("div_rises", div_rises, 2)
    if div[0] < clk[0] or div[-1] > clk[-1]:
        raise MeasureError("div edges outside the input clock record")
    low = np.searchsorted(clk, div[:-1], side="left")
    high = np.searchsorted(clk, div[1:], side="left")
    return high - low


def check_moduli(clk_rises, div_rises, launches, words, window=LAUNCH_WINDOW):
    """Compare each cycle's count with the word launched in the cycle before.

    Returns a dict: cycles (checked), miscounts, and rows (cycle index,
    expected, counted). A launch outside the window after its own cycle's
    start, or a second launch in one cycle, marks the cycle it was meant for
    as a miscount, because only a divider that miscounted can move it there.
    """
    launches = _times("launches", launches, 1)
    words = np.asarray(words)
    if words.shape != launches.shape:
        raise MeasureError("one word for each launch")
    if not np.all((words >= 2) & (words == np.round(words))):
        raise MeasureError("words must be whole moduli of 2 or more")
    div = _times("div_rises", div_rises, 3)
    counts = cycle_counts(clk_rises, div)
    if launches[0] < div[0]:
        raise MeasureError("a launch comes before the first div edge")

    rows, miscounts, seen = [], 0, set()
    for time, word in zip(launches, words):
        cycle = int(np.searchsorted(div, time, side="right")) - 1
        target = cycle + 1
        if target >= counts.size:
            break
        offset = time - div[cycle]
        counted = int(counts[target])
        good = (window[0] <= offset <= window[1] and cycle not in seen
                and counted == int(word))
        seen.add(cycle)
        miscounts += 0 if good else 1
        rows.append((target, int(word), counted))
    if not rows:
        raise MeasureError("no whole cycle follows a launch")
    return {"cycles": len(rows), "miscounts": miscounts, "rows": rows}


def check_launches(launches, first, words, sources, tolerance):
    """Check that each mod bit's source switched at the launches that change it.

    sources maps a bit to the sorted times where its source crossed mid-supply;
    every bit that changes between the words must be there. A bit switching
    where no launch changes it, or a launch that did not move it within
    tolerance, fails: the words then did not reach the divider as scheduled.
    """
    launches = _times("launches", launches, 1)
    words = [int(w) for w in words]
    if len(words) != launches.size:
        raise MeasureError("one word for each launch")
    for bit in range(4, -1, -1):
        level, due = (int(first) >> bit) & 1, []
        for when, word in zip(launches, words):
            if (word >> bit) & 1 != level:
                due.append(when)
                level ^= 1
        if not due:
            continue
        if bit not in sources:
            raise MeasureError(f"mod{bit} changes but its source was not recorded")
        seen = np.asarray(sources[bit], dtype=float)
        if seen.size != len(due):
            raise MeasureError(f"mod{bit}: {seen.size} source edges for {len(due)} changes")
        late = np.abs(seen - np.asarray(due))
        if np.any(late > tolerance):
            raise MeasureError(f"mod{bit}: a source edge {late.max() * 1e12:.0f} ps off its launch")
