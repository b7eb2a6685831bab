# ============================================================================
# test_model_release.py: the loop released above and below its channel
# ============================================================================
"""The loop released from the search point (vctrl 0.85 V) with the hold off,
fixed controls and no logic, on the typed-in plant of the logic bench
(tests/cases/logic_plant_typical.toml). Above: the slowest band whose
frequency at 0.85 V lies above the channel (ge_band's pick at every channel
here but 19.8, where it picks the band below), the divider fast and leading.
Below: the fastest band under the channel, the divider slow.

Run length: the loop's bandwidth is about 1 MHz, a time constant of 160 ns
or 8 reference cycles; the pull-in from the search point and the settling
to under 100 ps take about 100 cycles with a detector that holds its state.
2000 cycles (40 us, forty periods of the bandwidth) leave twenty times that,
so a loop that has not locked by then does not lock.
"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "logic")]
import plant as logic_plant  # noqa: E402
from model import ge_model as gm  # noqa: E402

CASE = logic_plant.load_case()
F_REF = CASE["f_ref_hz"]
V_SEARCH = 0.85            # ge_band's search point (psel 1)
LEAD_S = 3e-9              # the divider's lead over the reference at the release
CYCLES = 2000
LAST = 32                  # cycles read at the end
PPM_MAX = 100.0
ERROR_MAX_S = 100e-12
CHANNELS = (12.5, 13.9, 17.4, 18.8, 19.8)


def typed_plant():
    p = logic_plant.make_plant(CASE)
    p.check()
    return p


def band_above(p, n):
    """The slowest band whose frequency at the search point lies above the channel."""
    return max(b for b in p.bands if p.freq(b, V_SEARCH) > n * F_REF)


def band_below(p, n):
    """The fastest band whose frequency at the search point lies below the channel."""
    return min(b for b in p.bands if p.freq(b, V_SEARCH) < n * F_REF)


def release(n, side):
    """Runs the released loop; returns the band, the last LAST cycles' frequency
    error (ppm, from the ring cycles counted over them), worst |error| (s), and
    the highest and last vctrl."""
    p = typed_plant()
    band = side(p, n)
    trim = round(logic_plant.ideal_trim(CASE, n, 0))
    icp = gm.icp_code_for(n, logic_plant.kvco_of(p, band))
    loop = gm.Loop(p, V_SEARCH, phase0_s=LEAD_S, seed=1)
    acc = gm.Accumulator(n)
    results = []
    for _ in range(CYCLES):
        mod, code, _ = acc.step()
        results.append(loop.cycle(gm.Controls(band=band, icp=icp, trim=trim, rng=0, ofs=0,
                                              code=code, mod=mod)))
    tail = results[-LAST - 1:]
    f_out = (tail[-1].ring_cycles - tail[0].ring_cycles) * F_REF / LAST
    ppm = (f_out / (n * F_REF) - 1.0) * 1e6
    worst = max(abs(r.error_s) for r in tail[1:])
    vctrl = np.array([r.vctrl for r in results])
    return dict(band=band, ppm=ppm, worst_s=worst, v_max=float(vctrl.max()),
                v_end=float(vctrl[-1]))


def check_locked(n, out):
    text = (f"N {n}: band {out['band']}, {out['ppm']:+.1f} ppm and |error| up to "
            f"{out['worst_s'] * 1e12:.0f} ps over the last {LAST} of {CYCLES} cycles, "
            f"vctrl up to {out['v_max']:.3f} V, {out['v_end']:.3f} V at the end")
    assert abs(out["ppm"]) < PPM_MAX and out["worst_s"] < ERROR_MAX_S, text


def test_the_bands_lie_either_side_of_each_channel():
    p = typed_plant()
    for n in CHANNELS:
        target = n * F_REF
        up, down = band_above(p, n), band_below(p, n)
        assert p.freq(up, V_SEARCH) > target > p.freq(down, V_SEARCH)
        # each band reaches the channel inside the pump's range
        for band in (up, down):
            assert p.vctrl_for(band, target) is not None, (n, band)
            assert p.v_low < p.vctrl_for(band, target) < p.v_high, (n, band)
    # N 18.8: band 6, 961.7 MHz at the search point, 2.3 % above 940 MHz
    assert band_above(p, 18.8) == 6
    assert float(p.freq(6, V_SEARCH)) == pytest.approx(961.7e6)


@pytest.mark.parametrize("n", CHANNELS)
def test_released_above_the_channel_locks(n):
    check_locked(n, release(n, band_above))


@pytest.mark.parametrize("n", CHANNELS)
def test_released_below_the_channel_locks(n):
    check_locked(n, release(n, band_below))
