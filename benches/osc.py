# ============================================================================
# osc.py: ring tuning curves of every band, range and overlap
# ============================================================================
"""ge_vco + ge_obuf loaded as in the loop; every band at the ends of vctrl, 0.45 and
1.25 V (the pump's range). Prints the range, the least band overlap, the
spread of K_vco and the power near 990 MHz. Set OSC_PLOT=path.png to draw
the tuning curves as well.

Bands run fastest first; each later band takes its time step and windows
from the nearest faster band already measured (plan), so no band is run
twice for a too-coarse step. Against the former fixed 24 and 12 ns windows,
eight-cycle windows read bands 2 to 7 up to 0.17% lower at tt (band 2 at
1.25 V: 1053.1 against 1054.9 MHz; the buffer's duty loop still settling);
bands 0 and 1 and the slow bands keep the full windows.
"""
import os
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ge import vco_char  # noqa: E402
from ge.spice import Corner, SimError  # noqa: E402

VCTRL = [vco_char.VCTRL_LOW, vco_char.VCTRL_HIGH]
# the slowest band at ss_hot runs near 200 MHz at 0.45 V: 24 ns holds four edges
MEASURE_NS = [24.0, vco_char.MEASURE_NS]
WORKERS = 2  # the machine's cores are shared: two ngspice runs at once at most
FIRST_STEP_PS = 11.0  # bands run before any faster one: 50 a cycle up to 1.78 GHz
CYCLES = 8            # least cycles in a measuring window, from a faster band's estimate
BAND_RATIO = 0.8      # least ratio of a band's frequency to the next faster band's


def plan(band, done):
    """(step_ps, measure_ns) for a band from the nearest faster band measured.

    done: {band: (f at 0.45 V, f at 1.25 V)}. A slower band's top frequency
    lies below the faster band's, so that band's top sets the step (50 a
    cycle, never a rerun); each window holds CYCLES cycles at the faster
    band's frequency times BAND_RATIO a band, at most MEASURE_NS.
    """
    faster = [k for k in done if k < band]
    if not faster:
        return FIRST_STEP_PS, list(MEASURE_NS)
    k = max(faster)
    low, high = done[k]
    least = BAND_RATIO ** (band - k)
    windows = [min(cap, float(np.ceil(CYCLES / (f * least) * 1e9)))
               for cap, f in zip(MEASURE_NS, (low, high))]
    return vco_char.step_for(high), windows


def characterise(corner):
    """{band: rows} for every band, fastest first, two runs at a time."""
    done, lock = {}, threading.Lock()

    def one(band):
        with lock:
            step, windows = plan(band, done)
        rows = vco_char.sweep(corner, band, VCTRL, corner.folder, step, measure_ns=windows)
        with lock:
            done[band] = (rows[0]["freq"], rows[-1]["freq"])
        print(f"band {band:2d}: " + " ".join(f"{r['freq'] / 1e6:7.1f}" for r in rows)
              + f" MHz (step {step:g} ps, windows {windows[0]:g} and {windows[1]:g} ns)",
              file=sys.stderr, flush=True)
        return rows
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, range(vco_char.BANDS)))
    return dict(enumerate(results))


def figures(table):
    """Locked and extra figures from {band: rows at VCTRL}."""
    freq = {b: [r["freq"] for r in rows] for b, rows in table.items()}
    slow, fast = max(freq), min(freq)
    ends = {b: (f[0], f[-1]) for b, f in freq.items()}
    overlap = vco_char.overlaps(ends)
    slopes = [np.diff(f) / np.diff(VCTRL) for f in freq.values()]
    mono = sum(1 for b in range(slow) for i in range(len(VCTRL))
               if not freq[b][i] > freq[b + 1][i])
    rows = [r for rows in table.values() for r in rows]
    near = min(rows, key=lambda r: abs(r["freq"] - 990e6))
    return {
        "fmin_mhz": freq[slow][0] / 1e6,
        "fmax_mhz": freq[fast][-1] / 1e6,
        "overlap_min_pct": 100 * min(overlap.values()),
        "kvco_min_mhz_per_v": float(np.min(slopes)) / 1e6,
        "kvco_max_mhz_per_v": float(np.max(slopes)) / 1e6,
        "band_order_faults": mono,
        "power_freq_mhz": near["freq"] / 1e6,
        "vco_power_mw": near["p_vco"] * 1e3,
        "obuf_power_mw": near["p_buf"] * 1e3,
    }


def plot(table, corner, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.6), dpi=100)
    for band, rows in table.items():
        ax.plot(VCTRL, [r["freq"] / 1e6 for r in rows], marker="o", ms=3, lw=1,
                label=str(band))
    ax.axhspan(600, 1000, color="0.9", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("clk_out (MHz)")
    ax.set_title(f"ge_vco + ge_obuf, bands 0 (top) to 15, {corner.name}", fontsize=9)
    ax.legend(fontsize=5, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    fig.tight_layout()
    note = (f"benches/osc.py at {corner.name} ({corner.vdd} V, {corner.temp} C): "
            "transistor-level ngspice runs of ge_vco + ge_obuf, 2 vctrl points a band")
    fig.savefig(path, metadata={"Comment": note})


def main():
    corner = Corner()
    try:
        table = characterise(corner)
        values = figures(table)
    except (SimError, ValueError) as exc:
        print(f"osc: {exc}", file=sys.stderr)
        return 1
    if os.environ.get("OSC_PLOT"):
        plot(table, corner, os.environ["OSC_PLOT"])
    for key, value in values.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
