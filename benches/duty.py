# ============================================================================
# duty.py: clk_out duty cycle driven by the ring itself
# ============================================================================
"""ge_obuf driven by ge_vco at its slowest and fastest bands, loaded with
ge_div's clk, ge_dcm's clk_in and the SoC load (clkbuf_16 + 100 fF).

The duty run sits at the vctrl giving 600 MHz (slowest band) or 1000 MHz
(fastest band) where the band reaches it, else at the band's end nearest
it. Each band's run starts at its corner's planned vctrl (PLAN, from
tuning runs without mismatch); the run is kept where its own frequency
shows that the plan held: within FREQ_TOL of the target, or at a band end
that lies beyond the target. Else one more run sits a secant step away on
the planned slope, and where that misses too the band is tuned at its
vctrl ends (one short run) and the duty run made again where it reaches
the target (or at the nearest end), as this bench did for every fastest
band before. The buffer's duty loop starts from its settled trim of a
run without mismatch (VTRIM_START) and settles DUTY_SETTLE_NS; the duty is
measured in two windows that must agree within DUTY_DRIFT, else the run is
repeated from the trim it ended at, settling twice as long. The two bands
run side by side. Prints the worst duty cycle (farthest from 50%) and each
band's.

The deck is the oscillator bench's (vco_char.tune_deck: ring, buffer, the
loop's loads on clk_out, ge_bias for the ring's tail, each static control
bit through a kit buffer).

Accuracy of the figures (runs at tt, mismatch seed 1, of this deck with its
static bits tied to their rails in place of their kit buffers; without
mismatch the two decks gave the same waveform, frequency and duty within 1e-4):
- solver: ngspice's default reltol 1e-3 (2e-3 saved no time), trap, KLU;
- fastest band: step for 50 a cycle at 5% above the planned frequency,
  14 to 19 ps: duty 0.022 points below a run at half the step (tt, 18
  and 9 ps; frequency 0.1% low): within 0.03 points;
- slowest band (300 to 580 MHz): 30 ps step (50 a cycle up to 650 MHz):
  duty 0.025 points below a run at 10 ps (tt; 20 ps: 0.01 below) and
  0.036 below a run at 20 ps (sf_cold): within 0.05 points;
- settling: the two windows agree within DUTY_DRIFT (0.1 points);
- operating point: within FREQ_TOL (1%) of 600 or 1000 MHz, or a band
  end beyond them (after a tuning run, as interpolated, unchecked); the
  two-point tuning used before for every run placed the fastest band
  1.4% below to 1.6% above 1000 MHz.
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
# 50 steps a cycle at the run's frequency, 30 ps at most: 30 ps at the
# slowest band (300 to 580 MHz), 14 to 19 ps at the fastest
DUTY_STEP_MAX_PS = 30.0
STEP_MARGIN = 1.03        # over the planned frequency, for mismatch (samples ran up
                          # to 3.6% above it); with duty_step_ps's 2%: 50 a cycle
                          # up to 5% above the plan, else the run is made again
WORKERS = 2               # one ngspice run a band, two at once at most
# band ends: 4 to 10 cycles a step are enough to place 600 or 1000 MHz
# (the slowest band runs near 250 MHz at 0.45 V)
TUNE_START_NS = 8.0
TUNE_SETTLE_NS = 4.0
TUNE_MEASURE_NS = {"low_band": 16.0, "high_band": 8.0}
# 50 steps a cycle up to 1 GHz and 1.8 GHz (the fastest band at 1.25 V, ff_cold)
TUNE_STEP_PS = {"low_band": 20.0, "high_band": 11.0}
# a duty run is kept within 1% of its target frequency: where the trim
# sits at its end (sf_cold) the duty moves 0.013 points a MHz (49.24% at
# 1046 MHz, 49.66% at 1014.5 MHz, sample 1), so 1% is 0.13 points there
FREQ_TOL = 0.01

# settled trim (V) of each band without mismatch, from duty bench runs at
# each corner; a start near it saves about 100 ns of settling. None: VDD/2
VTRIM_START = {
    "tt": {"low_band": 0.841, "high_band": 0.884},
    "ss_hot": {"low_band": 0.877, "high_band": 0.902},
    "ff_cold": {"low_band": 0.859, "high_band": 0.881},
    "sf_cold": {"low_band": 0.407, "high_band": 0.506},
    "fs_hot": {"low_band": 0.989, "high_band": 1.023},
}
# planned duty run of each band: (vctrl in V, frequency there in Hz, slope
# there in Hz/V for a second run, None: tune the band instead), from the osc
# bench's band ends of the ring sized for layout margin (band chains without
# mismatch at 0.45 and 1.25 V, signoff sim osc at each corner;
# doc/ring_repair.md, section 7). The fastest band starts above 1000 MHz at
# 0.45 V at every corner (tt 1264, ss_hot 1090, ff_cold 1468, sf_cold 1192,
# fs_hot 1091 MHz), so its run sits at 0.45 V, the slope its chord from 0.45
# to 1.25 V. The slowest band tops out below 600 MHz at 1.25 V but at ff_cold
# (528 to 731 MHz), where the plan sits on the chord at 593 MHz: mismatch
# samples ran 1.1 to 1.4% faster than runs without it (tt, ff_cold, sf_cold
# at 0.45 V, five samples each, sign-off run of commit 3fd7174). The fastest
# band's plans at ss_hot and sf_cold are still the former ring's (inside the
# band, 1000 MHz at 0.919 and 0.520 V), which tests/test_duty_plan.py's
# secant cases read: there the first run lands above 1000 MHz and the second
# sits at 0.45 V, one run more than a plan at 0.45 V would take.
PLAN = {
    "tt": {"low_band": (1.25, 566e6, None), "high_band": (0.45, 1264e6, 460e6)},
    "ss_hot": {"low_band": (1.25, 436e6, None), "high_band": (0.919, 1000e6, 299e6)},
    "ff_cold": {"low_band": (0.707, 593e6, 254e6), "high_band": (0.45, 1468e6, 603e6)},
    "sf_cold": {"low_band": (1.25, 524e6, None), "high_band": (0.520, 1000e6, 388e6)},
    "fs_hot": {"low_band": (1.25, 516e6, None), "high_band": (0.45, 1091e6, 330e6)},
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
                   vtrim_start=vtrim, settle_ns=settle, vctrl=vctrl)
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


def plan_holds(vctrl, freq, target):
    """True where a run at vctrl and freq serves for target.

    Within FREQ_TOL of target, or at a vctrl end where the band lies
    beyond target (its nearest end).
    """
    if not (np.isfinite(freq) and freq > 0 and target > 0):
        raise ValueError(f"frequencies must be positive: {freq}, {target}")
    if abs(freq / target - 1) <= FREQ_TOL:
        return True
    if vctrl <= vco_char.VCTRL_LOW and freq > target:
        return True
    return vctrl >= vco_char.VCTRL_HIGH and freq < target


def planned_runs(corner, label, band, target, vtrim):
    """Duty row from the corner's PLAN, or None where the plan did not hold.

    The first run sits at the planned vctrl. Where its frequency misses
    (plan_holds), one more run sits a secant step away on the planned
    slope (within the vctrl range), starting from the trim the first
    ended at. Returns (row or None, {vctrl: freq} of the runs made).
    """
    plan = PLAN.get(corner.name, {}).get(label)
    if plan is None:
        return None, {}
    vctrl, f_plan, slope = plan
    row = settled_duty(corner, label, band, vctrl, vtrim, STEP_MARGIN * f_plan)
    tried = {vctrl: row["freq"]}
    if plan_holds(vctrl, row["freq"], target):
        return row, tried
    low, high = vco_char.VCTRL_LOW, vco_char.VCTRL_HIGH
    again = float(np.clip(vctrl + (target - row["freq"]) / slope, low, high)) if slope else vctrl
    print(f"{label}: {row['freq'] / 1e6:.1f} MHz at the planned {vctrl:.3f} V misses "
          f"{target / 1e6:.0f} MHz" + (f"; next {again:.3f} V" if again != vctrl else ""),
          file=sys.stderr, flush=True)
    if again == vctrl:
        return None, tried
    f_next = max(target, row["freq"] + slope * (again - vctrl))
    row = settled_duty(corner, label, band, again, row["vtrim_end"], STEP_MARGIN * f_next)
    tried[again] = row["freq"]
    return (row if plan_holds(again, row["freq"], target) else None), tried


def band_duty(corner, label, band, target):
    """Duty at the vctrl giving target in this band, else at the band's end nearest it.

    Runs from the corner's PLAN (planned_runs); where that did not hold,
    and at a corner without a plan, the band is tuned at its ends and the
    duty run made where it reaches target (or at the nearest end).
    """
    began = time.time()
    vtrim = VTRIM_START.get(corner.name, {}).get(label)
    row, ends = planned_runs(corner, label, band, target, vtrim)
    if row is None:
        if ends:
            print(f"{label}: the plan did not hold; tuning the band", file=sys.stderr,
                  flush=True)
        vctrl, f_op, ends = operating_vctrl(corner, label, band, target)
        row = settled_duty(corner, label, band, vctrl, vtrim, f_op)
    spans = " and ".join(f"{f / 1e6:.1f} MHz at {v:.3f} V" for v, f in sorted(ends.items()))
    print(f"{label}: band {band} gives {spans}; "
          f"vctrl {row['vctrl']:.3f} V, {row['freq'] / 1e6:.1f} MHz, "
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
