# ============================================================================
# duty.py: clk_out duty cycle driven by the ring itself
# ============================================================================
"""ge_obuf driven by ge_vco at the two ends of the row's range, 600 and
1000 MHz, loaded with ge_div's clk, ge_dcm's clk_in and the SoC load
(clkbuf_16 + 100 fF).

The two cases: 1000 MHz on the fastest band that reaches 1000 MHz inside
vctrl 0.45 to 1.25 V at the corner (the lowest ring supply for that
frequency: the slowest edges), and 600 MHz on the slowest band that reaches
600 MHz (the highest ring supply for it). Each corner's PLAN names the band
and the vctrl (from the osc bench's band ends and single-vctrl runs without
mismatch). A run counts only within FREQ_TOL of its target: the row is 600
to 1000 MHz, and a band end beyond the target is outside it. The first run
sits at the planned vctrl; where it misses, secant steps follow (the planned
slope, then the secant of the last two runs; RUNS_TOWARD runs in all);
where those miss too, the band is tuned at its vctrl ends (a short run from
DC at each) and the duty runs made the same way from the chord at the
target. Where this sample's band does not reach the target
(mismatch), its neighbour toward the target is tuned instead. No run within
FREQ_TOL fails the bench. Each case prints its band and how it was chosen.
The buffer's duty loop starts from its settled trim of a run without
mismatch (VTRIM_START) and settles DUTY_SETTLE_NS; the duty is measured in
two windows that must agree within DUTY_DRIFT, else the run is repeated from
the trim it ended at, settling twice as long. The two cases run side by
side. Prints the worst duty cycle (farthest from 50%) and each case's.

The former cases ran band 0 (the fastest) at 1000 MHz or at its end nearest
it, and band 15 (the slowest) at 600 MHz or at its end nearest it. On the
ring sized for layout margin (doc/ring_repair.md, section 7) band 0 starts
at 1090 to 1470 MHz at 0.45 V over the corners and band 15 tops out at 524
to 576 MHz at 1.25 V but at ff_cold, so both ran outside 600 to 1000 MHz.
At sf_cold sample 5 band 0 at 0.45 V, about 1190 MHz, read 45.80 % with
ge_obuf's trim at its rail; band 2 near 1000 MHz (1032 MHz) read 47.47 %.

The deck is the oscillator bench's (vco_char.tune_deck: ring, buffer, the
loop's loads on clk_out, ge_bias for the ring's tail, each static control
bit through a kit buffer).

Accuracy of the figures (runs at tt, mismatch seed 1, of this deck with its
static bits tied to their rails in place of their kit buffers; without
mismatch the two decks gave the same waveform, frequency and duty within 1e-4):
- solver: ngspice's default reltol 1e-3 (2e-3 saved no time), trap, KLU;
- 1000 MHz case: 19 ps step (50 a cycle at 3% above the target, with
  duty_step_ps's 2%); on the former fastest-band case at 18 ps the duty
  read 0.022 points below a run at half the step (tt, 18 and 9 ps;
  frequency 0.1% low): within 0.03 points;
- 600 MHz case: 30 ps step (50 a cycle up to 650 MHz); on the former
  slowest-band case (420 to 580 MHz) it read 0.025 points below a run at
  10 ps (tt; 20 ps: 0.01 below) and 0.036 below a run at 20 ps (sf_cold):
  within 0.05 points; the step was not checked again on the new bands;
- settling: the two windows agree within DUTY_DRIFT (0.1 points);
- operating point: within FREQ_TOL (1%) of 600 or 1000 MHz, checked on
  each run's own frequency; the two-point tuning used before for every run
  placed the fastest band 1.4% below to 1.6% above 1000 MHz, so a run on
  the chord is followed by a secant step where it misses.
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
# band ends, a run from DC at each: 4 to 10 cycles are enough to place 600
# or 1000 MHz on the chord (the slowest band runs near 350 MHz at 0.45 V)
TUNE_START_NS = 8.0
TUNE_MEASURE_NS = {"low_band": 16.0, "high_band": 8.0}
# 50 steps a cycle up to 1 GHz and 1.8 GHz (the fastest band at 1.25 V, ff_cold)
TUNE_STEP_PS = {"low_band": 20.0, "high_band": 11.0}
# a duty run is kept within 1% of its target frequency: where the trim
# sits at its end (sf_cold) the duty moves 0.013 points a MHz (49.24% at
# 1046 MHz, 49.66% at 1014.5 MHz, sample 1), so 1% is 0.13 points there
FREQ_TOL = 0.01
# duty runs on one band toward its target: the plan (or the tuned chord) and
# two secant steps at most
RUNS_TOWARD = 3

# settled trim (V) of each case without mismatch, from duty bench runs at
# each corner of the former cases (band 15 at 420 to 730 MHz, band 0 at 1000
# to 1470 MHz); a start near it saves about 100 ns of settling, and a run
# whose windows still drift runs again from its end. None: VDD/2
VTRIM_START = {
    "tt": {"low_band": 0.841, "high_band": 0.884},
    "ss_hot": {"low_band": 0.877, "high_band": 0.902},
    "ff_cold": {"low_band": 0.859, "high_band": 0.881},
    "sf_cold": {"low_band": 0.407, "high_band": 0.506},
    "fs_hot": {"low_band": 0.989, "high_band": 1.023},
}
# planned duty run of each case: (band, vctrl in V, frequency there in Hz,
# slope there in Hz/V for a second run). The band is the case's extreme band
# at the corner: for 1000 MHz the fastest band whose span over vctrl 0.45 to
# 1.25 V holds 1000 MHz, for 600 MHz the slowest band whose span holds 600
# MHz. Spans from the osc bench's band ends without mismatch of the ring
# sized for layout margin (python3 benches/osc.py --corner C, band chains at
# 0.45 and 1.25 V; doc/ring_repair.md, section 7):
#   corner   1000 MHz: band, span (MHz)   600 MHz: band, span (MHz)
#   tt       3,  911.3 to 1200.2           13, 463.2 to 620.2
#   ss_hot   1,  958.1 to 1180.4            9, 478.3 to 600.8
#   ff_cold  4,  994.3 to 1352.5           15, 527.8 to 730.7
#   sf_cold  2,  913.0 to 1286.3           12, 416.6 to 605.3
#   fs_hot   1,  987.2 to 1233.7           11, 488.8 to 620.2
# (the next faster band's floor at 1000 MHz: tt 1004.1, ss_hot 1089.8,
# ff_cold 1097.2, sf_cold 1037.9, fs_hot 1090.8 MHz; the next slower band's
# top at 600 MHz: tt 591.3, ss_hot 565.2, ff_cold none, sf_cold 575.8,
# fs_hot 587.8 MHz). The vctrl is where the band reads the target without
# mismatch, the slope the band's there: two single-vctrl runs (vco_char.point)
# a band, the first on the chord at 1.2 % below the target (0.45 V at
# ff_cold), the second a chord step on, and the secant of the two to the
# target (MHz at V):
#   tt       band 3: 976.5 at 0.662, 1001.3 at 0.727; band 13: 592.7 at 1.110, 600.2 at 1.147
#   ss_hot   band 1: 985.6 at 0.558, 1001.0 at 0.610; band 9: 595.2 at 1.198, 598.9 at 1.229
#   ff_cold  band 4: 994.4 at 0.450, 996.7 at 0.463; band 15: 581.8 at 0.706, 601.3 at 0.778
#   sf_cold  band 2: 974.4 at 0.611, 1001.5 at 0.666; band 12: 595.0 at 1.197, 599.7 at 1.218
#   fs_hot   band 1: 987.9 at 0.453, 997.2 at 0.492; band 11: 595.9 at 1.083, 599.8 at 1.108
# The fast bands bow below their chords near the floor (tt: 976.5 MHz where
# the chord reads 988). Mismatch samples of the plan's first version (the
# chord points) read -1.2 to +2.6 % of these runs at the same vctrl (tt,
# ss_hot, ff_cold, sf_cold; the first runs of the duty bench).
PLAN = {
    "tt": {"high_band": (3, 0.724, 1000e6, 382e6), "low_band": (13, 1.146, 600e6, 203e6)},
    "ss_hot": {"high_band": (1, 0.607, 1000e6, 296e6), "low_band": (9, 1.238, 600e6, 119e6)},
    "ff_cold": {"high_band": (4, 0.482, 1000e6, 177e6), "low_band": (15, 0.773, 600e6, 271e6)},
    "sf_cold": {"high_band": (2, 0.663, 1000e6, 493e6), "low_band": (12, 1.219, 600e6, 224e6)},
    "fs_hot": {"high_band": (1, 0.504, 1000e6, 238e6), "low_band": (11, 1.109, 600e6, 156e6)},
}
# the two cases: the row's range ends, each on its extreme band
CASES = (("low_band", 600e6), ("high_band", 1000e6))
PLAN_ROLE = {"low_band": "slowest band reaching 600 MHz",
             "high_band": "fastest band reaching 1000 MHz"}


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
    """clk_out's frequency at each vctrl, each a short run of its own from DC.

    A vctrl step inside one run read band 4's and 5's tops at 1.25 V 9 to
    10 % low at ff_cold (sample 4: 1232.6 and 1140.8 MHz against 1352.5 and
    1265.5 without mismatch): 4 ns after the step the tuning path is still
    settling.
    """
    return [vco_char.sweep(corner, band, [v], corner.folder, TUNE_STEP_PS[label],
                           TUNE_START_NS, TUNE_MEASURE_NS[label])[0]["freq"]
            for v in vctrl_list]


def plan_holds(freq, target):
    """True where a run at freq serves for target: within FREQ_TOL of it.

    A band end beyond the target does not serve: the row's range is 600 to
    1000 MHz, and a run outside it does not count.
    """
    if not (np.isfinite(freq) and freq > 0 and target > 0):
        raise ValueError(f"frequencies must be positive: {freq}, {target}")
    return abs(freq / target - 1) <= FREQ_TOL


def runs_toward(corner, label, band, target, vctrl, slope, vtrim):
    """Duty runs at vctrl and, while they miss target, secant steps: RUNS_TOWARD at most.

    The first step takes the given slope, later ones the secant through the
    last two runs (where it rises). Each step is held to the vctrl range and
    starts from the trim the run before ended at. A run counts only within
    FREQ_TOL of target (plan_holds). Returns (row or None, {vctrl: freq} of
    the runs made).
    """
    low, high = vco_char.VCTRL_LOW, vco_char.VCTRL_HIGH
    tried = {}
    for _ in range(RUNS_TOWARD):
        row = settled_duty(corner, label, band, vctrl, vtrim, STEP_MARGIN * target)
        if tried:
            v_prev, f_prev = list(tried.items())[-1]
            if (row["freq"] - f_prev) / (vctrl - v_prev) > 0:
                slope = (row["freq"] - f_prev) / (vctrl - v_prev)
        tried[vctrl] = row["freq"]
        if plan_holds(row["freq"], target):
            return row, tried
        again = float(np.clip(vctrl + (target - row["freq"]) / slope, low, high))
        print(f"{label}: band {band} gives {row['freq'] / 1e6:.1f} MHz at {vctrl:.3f} V, "
              f"missing {target / 1e6:.0f} MHz" + (
                  f"; next {again:.3f} V" if again not in tried else ""),
              file=sys.stderr, flush=True)
        if again in tried:
            break
        vctrl, vtrim = again, row["vtrim_end"]
    return None, tried


def tuned_runs(corner, label, band, target, vtrim):
    """Duty row on a band tuned at its vctrl ends (one short run), else None.

    Where the band reaches target between its ends the duty runs start on
    the chord there, with secant steps from the chord's slope where they
    miss (runs_toward). Returns (row or None, {vctrl: freq} at the two
    ends).
    """
    low, high = vco_char.VCTRL_LOW, vco_char.VCTRL_HIGH
    freq = tune_freqs(corner, label, band, [low, high])
    ends = {low: freq[0], high: freq[1]}
    if not freq[0] <= target <= freq[1]:
        return None, ends
    vctrl = vco_char.vctrl_for(target, [low, high], freq)
    row, _ = runs_toward(corner, label, band, target, vctrl,
                         (freq[1] - freq[0]) / (high - low), vtrim)
    return row, ends


def band_duty(corner, label, target):
    """Duty at target on the corner's planned band (PLAN), tuned where the plan misses.

    The plan's run and its secant steps come first (runs_toward). Where
    none lands within FREQ_TOL of target the band is tuned at its ends
    (tuned_runs). Where this sample's band does not reach target (mismatch)
    its neighbour toward target is tuned instead: the next slower band
    where the floor lies above target, the next faster where the top lies
    below. A run that does not land within FREQ_TOL of target fails the
    bench; it is never taken at a band end beyond the range.
    """
    began = time.time()
    plan = PLAN.get(corner.name, {}).get(label)
    if plan is None:
        raise SimError(f"{label}: no planned band for corner {corner.name}")
    band, vctrl, f_plan, slope = plan
    vtrim = VTRIM_START.get(corner.name, {}).get(label)
    print(f"{label}: band {band}, the {PLAN_ROLE[label]} at {corner.name} in the plan "
          f"({f_plan / 1e6:.1f} MHz at {vctrl:.3f} V)", file=sys.stderr, flush=True)
    row, spans = runs_toward(corner, label, band, target, vctrl, slope, vtrim)
    kind = "runs"
    if row is None:
        kind = "ends"
        print(f"{label}: the plan did not hold; tuning band {band}", file=sys.stderr, flush=True)
        for neighbours in range(2):     # the planned band, then one neighbour at most
            row, spans = tuned_runs(corner, label, band, target, vtrim)
            floor, top = spans[vco_char.VCTRL_LOW], spans[vco_char.VCTRL_HIGH]
            step = 1 if floor > target else -1
            if row is not None or floor <= target <= top or neighbours == 1 \
                    or not 0 <= band + step < vco_char.BANDS:
                break
            print(f"{label}: band {band} spans {floor / 1e6:.1f} to {top / 1e6:.1f} MHz, "
                  f"missing {target / 1e6:.0f} MHz; tuning band {band + step}",
                  file=sys.stderr, flush=True)
            band += step
        if row is None:
            raise SimError(f"{label}: no run within {100 * FREQ_TOL:g}% of "
                           f"{target / 1e6:.0f} MHz (band {band}: " + ", ".join(
                               f"{f / 1e6:.1f} MHz at {v:.3f} V"
                               for v, f in sorted(spans.items())) + ")")
    spans_text = " and ".join(f"{f / 1e6:.1f} MHz at {v:.3f} V" for v, f in sorted(spans.items()))
    print(f"{label}: band {band} ({kind} {spans_text}); "
          f"vctrl {row['vctrl']:.3f} V, {row['freq'] / 1e6:.1f} MHz, "
          f"duty {100 * row['duty']:.3f}% (windows differ {100 * row['drift']:+.3f}), "
          f"trim {row['vtrim_start'] or 0:.3f} -> {row['vtrim_end']:.3f} V, "
          f"{time.time() - began:.0f} s", file=sys.stderr, flush=True)
    return dict(row, band=band)


def duty_figure(values):
    """duty_pct: the band duty (percent) farthest from 50 %."""
    return 100 * vco_char.worst_duty([v / 100 for v in values.values()])


def main():
    corner = Corner()
    try:
        with ThreadPoolExecutor(WORKERS) as pool:
            jobs = {label: pool.submit(band_duty, corner, label, target)
                    for label, target in CASES}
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
