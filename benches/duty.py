# ============================================================================
# duty.py: clk_out duty cycle driven by the ring itself
# ============================================================================
"""ge_obuf driven by ge_vco at its slowest and fastest bands, loaded with
ge_div's clk, ge_dcm's clk_in and the SoC load (clkbuf_16 + 100 fF).

The duty run sits at the vctrl giving 600 MHz (slowest band) or 1000 MHz
(fastest band) where the band reaches it, else at the band's end nearest
it. The slowest band's duty run starts at 1.25 V with 600 MHz's step, and
only where it runs faster than 600 MHz is the band tuned; one short run
tunes the fastest band at its vctrl ends (operating_vctrl, band_duty). The
buffer's duty loop starts from its settled trim of a run without mismatch
(VTRIM_START) and settles DUTY_SETTLE_NS; the duty is measured in two
windows that must agree within DUTY_DRIFT, else the run is repeated from
the trim it ended at, settling twice as long. Each duty run takes the
largest step giving 50 a cycle (20 ps at most). The two bands run side by
side. Prints the worst duty cycle (farthest from 50%) and each band's.
"""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ge import vco_char  # noqa: E402
from ge.spice import Corner, SimError  # noqa: E402

DUTY_SETTLE_NS = 48.0     # from a start near the settled trim
DUTY_SETTLE_COLD_NS = 150.0  # from VDD/2 where no start is known
# each of the two measuring windows: 3 or more cycles (slowest band near 300 MHz)
DUTY_WINDOW_NS = {"low_band": 12.0, "high_band": 8.0}
DUTY_DRIFT = 0.001        # windows agree within 0.1 points, else run again
DUTY_TRIES = 2
DUTY_STEP_MAX_PS = 20.0   # 50 steps a cycle at the run's frequency, 20 ps at most
WORKERS = 2               # one ngspice run a band, two at once at most
# band ends: 4 to 10 cycles a step are enough to place 600 or 1000 MHz
# (the slowest band runs near 250 MHz at 0.45 V)
TUNE_START_NS = 8.0
TUNE_SETTLE_NS = 4.0
TUNE_MEASURE_NS = {"low_band": 16.0, "high_band": 8.0}
# 50 steps a cycle up to 1 GHz and 1.8 GHz (the fastest band at 1.25 V, ff_cold)
TUNE_STEP_PS = {"low_band": 20.0, "high_band": 11.0}

# settled trim (V) of each band without mismatch, from duty bench runs at
# each corner; a start near it saves about 100 ns of settling. None: VDD/2
VTRIM_START = {
    "tt": {"low_band": 0.841, "high_band": 0.884},
    "ss_hot": {"low_band": 0.877, "high_band": 0.902},
    "ff_cold": {"low_band": 0.859, "high_band": 0.881},
    "sf_cold": {"low_band": 0.407, "high_band": 0.506},
    "fs_hot": {"low_band": 0.989, "high_band": 1.023},
}
CASES = (("low_band", vco_char.BANDS - 1, 600e6), ("high_band", 0, 1000e6))


def duty_step_ps(freq):
    """Largest whole-ps step giving 50 a cycle at freq (+2%), at most DUTY_STEP_MAX_PS."""
    return float(min(DUTY_STEP_MAX_PS, np.floor(1e12 / (50 * 1.02 * freq))))


def settled_duty(corner, label, band, vctrl, vtrim, freq):
    """Duty row at one vctrl (near freq) after the loop has settled; repeats while it drifts."""
    settle = DUTY_SETTLE_NS if vtrim is not None else DUTY_SETTLE_COLD_NS
    for _ in range(DUTY_TRIES):
        first, second = vco_char.sweep(corner, band, [vctrl, vctrl], corner.folder,
                                       duty_step_ps(freq), settle,
                                       [DUTY_WINDOW_NS[label]] * 2, [0.0, 0.0], vtrim)
        drift = second["duty"] - first["duty"]
        row = dict(second, duty=0.5 * (first["duty"] + second["duty"]), drift=drift,
                   vtrim_start=vtrim, settle_ns=settle)
        if abs(drift) <= DUTY_DRIFT:
            return row
        print(f"band {band}: duty moved {100 * drift:+.3f} points between windows "
              f"(trim {second['vtrim_end']:.3f} V at the end); running again from there",
              file=sys.stderr, flush=True)
        # the ring's start-up kicks the trim each run: settle twice as long
        vtrim, settle = second["vtrim_end"], 2 * settle
    raise SimError(f"band {band}: duty loop still moving {100 * drift:+.3f} points "
                   f"after {DUTY_TRIES} runs")


def tune_freqs(corner, label, band, vctrl_list):
    """clk_out's frequencies at a staircase of vctrl values: one short run."""
    rows = vco_char.sweep(corner, band, vctrl_list, corner.folder, TUNE_STEP_PS[label],
                          TUNE_START_NS, TUNE_MEASURE_NS[label], TUNE_SETTLE_NS)
    return [row["freq"] for row in rows]


def operating_vctrl(corner, label, band, target):
    """vctrl giving target in this band, else the band's end nearest it (one short run).

    Returns (vctrl, frequency there, {vctrl: freq} at the two ends).
    """
    low, high = vco_char.VCTRL_LOW, vco_char.VCTRL_HIGH
    freq = tune_freqs(corner, label, band, [low, high])
    ends = {low: freq[0], high: freq[1]}
    if freq[0] <= target <= freq[1]:
        return vco_char.vctrl_for(target, [low, high], freq), target, ends
    if target < freq[0]:
        return low, freq[0], ends
    return high, freq[1], ends


def band_duty(corner, label, band, target):
    """Duty at the vctrl giving target in this band, else at the band's end nearest it.

    A target above the band's top needs no tuning run: the duty run sits at
    1.25 V with the step that target gives, which is no larger than the
    band's own there; its frequency shows that the target was above, else
    the band is tuned and the duty run made again where it reaches target.
    """
    began = time.time()
    vtrim = VTRIM_START.get(corner.name, {}).get(label)
    row, ends = None, {}
    if label == "low_band":
        row = settled_duty(corner, label, band, vco_char.VCTRL_HIGH, vtrim, target)
        ends = {vco_char.VCTRL_HIGH: row["freq"]}
        vctrl = vco_char.VCTRL_HIGH
        if row["freq"] > target or duty_step_ps(row["freq"]) != duty_step_ps(target):
            row = None
    if row is None:
        vctrl, f_op, ends = operating_vctrl(corner, label, band, target)
        row = settled_duty(corner, label, band, vctrl, vtrim, f_op)
    spans = " and ".join(f"{f / 1e6:.1f} MHz at {v:.2f} V" for v, f in sorted(ends.items()))
    print(f"{label}: band {band} gives {spans}; "
          f"vctrl {vctrl:.3f} V, {row['freq'] / 1e6:.1f} MHz, "
          f"duty {100 * row['duty']:.3f}% (windows differ {100 * row['drift']:+.3f}), "
          f"trim {row['vtrim_start'] or 0:.3f} -> {row['vtrim_end']:.3f} V, "
          f"{time.time() - began:.0f} s", file=sys.stderr, flush=True)
    return row


def duty_figure(values):
    """duty_pct: the band duty (percent) farthest from 50 %."""
    return 100 * vco_char.worst_duty([v / 100 for v in values.values()])


def main():
    corner = Corner()
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {label: pool.submit(band_duty, corner, label, *case)
                    for label, *case in CASES}
            values = {f"duty_{label}_pct": 100 * job.result()["duty"]
                      for label, job in jobs.items()}
        worst = duty_figure(values)
    except (SimError, ValueError) as exc:
        print(f"duty: {exc}", file=sys.stderr)
        return 1
    print(f"duty_pct = {worst:.4g}")
    for key, value in values.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
