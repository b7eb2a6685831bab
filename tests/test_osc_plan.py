# ============================================================================
# test_osc_plan.py: the osc bench's step and windows from a faster band
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc  # noqa: E402


def test_first_bands_take_the_fast_step_and_full_windows():
    assert osc.plan(0, {}) == (osc.FIRST_STEP_PS, osc.MEASURE_NS)
    # only slower bands done: no estimate
    assert osc.plan(1, {2: (800e6, 1e9)}) == (osc.FIRST_STEP_PS, osc.MEASURE_NS)


def test_plan_from_the_nearest_faster_band():
    done = {0: (1.5e9, 2.0e9), 1: (1.0e9, 1.25e9)}
    step, windows = osc.plan(2, done)
    # band 1's top, 1.25 GHz: 1e12 / (50 * 1.02 * 1.25e9) = 15.7 -> 15 ps
    assert step == 15.0
    # eight cycles at 0.8 of band 1: 10 ns and 8 ns
    assert windows == [10.0, 8.0]
    # a band farther down: the estimate falls by 0.8 a band, windows capped
    step, windows = osc.plan(9, {1: (1.0e9, 1.25e9)})
    assert step == 15.0 and windows == osc.MEASURE_NS


@pytest.mark.parametrize("band", range(1, 16))
def test_plan_holds_fifty_steps_and_eight_cycles(band):
    # bands 12% apart: the estimate must never give fewer than 50 steps or 8 cycles
    freq = {b: (1.1e9 * 0.88 ** b, 1.5e9 * 0.88 ** b) for b in range(16)}
    done = {b: freq[b] for b in range(band - 2, band) if b >= 0}
    step, windows = osc.plan(band, done)
    assert freq[band][1] * 50 * step * 1e-12 <= 1.0
    for (window, cap), f in zip(zip(windows, osc.MEASURE_NS), freq[band]):
        assert window == cap or window * 1e-9 * f >= osc.CYCLES
