#!/usr/bin/env python3
# ============================================================================
# model.py: loop model figures from block runs at one corner
# ============================================================================
"""Model bench (figures model.bw_mhz, pm_deg, spur_dbc, lock_error_ps, and from
ge_ctrl around the measured plant cal_fail_flag and lock_time_us; jitter_ps at tt).

Every parameter of the Plant comes from short transistor runs at this corner,
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
- filter: one .ac run of ge_lpf gives R1, C1 and C2 (ge.lpf_char);
- the pump's bias: ge_bias's ib_cp into ge_cp's input diode and the vpre taps,
  one .op run at the corner and one at each other res parameter set (low,
  nominal, high) at its process, temperature and supply; the pump current of
  a code is icp_table.UNITS x ib_cp / 10, and follows ib_cp over R1's spread
  in bw_mhz and pm_deg; the icp rule counts K_vco between the measured taps;
- ge_vco's input on vctrl: one deck of the oscillator decks' circuit, an .ac
  run at each of five DC vctrl (0.45 to 1.25 V) on the band of 810 MHz
  (ge.vctrl_load), read at 1 MHz; it adds to C2 at each channel's locked
  vctrl in bw_mhz, pm_deg, the model's runs and the jitter's loop;
- ring: three-point tuning curves (0.45, 0.85, 1.25 V) of the bands that the
  channels 600 to 1000 MHz choose, walked out from a middle band on their
  0.85 V frequencies, and every band that ge_ctrl drives at the logic's two
  channels (search_bands: band 0 in the ring's wait, the search's trials), in
  band chains of the oscillator bench's deck (vco_char.chain: ge_bias,
  ge_vco, ge_obuf and its loads: ge_div, ge_dcm and the SoC's clock load;
  one transient at a fixed vctrl steps the band bits through their kit
  buffers): chains at 0.85 V as the walk and the search ask for bands (Ring,
  plan_extension), then one at 0.45 V and one at 1.25 V of every band from
  the fastest to the slowest of them;
- DTC at 0.4 V: full scale at five trims of range 0, a code sweep in
  accumulator order at the trim of N = 12.5; the same in range 1 at the trim
  of N = 19 for the lock scan (channels from N = 18 start in range 1);
- calibration-failure case: full scale at the largest trim at a second
  amplitude, then five trims of both ranges at 1.5 times the amplitude at
  which the largest trim spans one period at N = 12.04.
- pump and sign flop (ge.pump_zero, the spe bench's decks at the corner's
  nominal devices): the pump's zero-charge offset at each channel's
  operating point (the icp rule's code and the locked vctrl on its band; the
  logic's two channels at the codes either side too), the ofs step of each
  code, and the sign flop's threshold; every model figure below takes them
  at its channel's point.
The filter's and ring's runs and the DTC's run side by side (two ngspice runs
at once); the pump's decks follow the ring's in its thread; at tt the
jitter's runs (two at a time) beside the model's scans.

The measured plant goes to plant.json in the run folder (ge.plant_io), and
ge_ctrl runs under Icarus around the loop model on it (benches/model_logic,
one child process a case, after the model's scans): lock from reset at N =
19.8 (990 MHz, the lock row's channel) gives lock_time_us, from the CTRL
write that clears pd and starts to STATUS.locked (the ring's wait, the band
search, the K_vco count, the precharge and the acquisition); the calibration-failure DTC at N = 12.04 gives
cal_fail_flag = STATUS.cal_fail, accepted only when range 0's trim sat at
ge_lms's ceiling for its rail's blocks before it (range 1, half scale, cannot
help a full scale that is too short, and ge_lms does not try it). While the
pump runs, the plant's pump zero and ofs step follow the icp code and band
that ge_ctrl drives. A case that fails or runs out of its cycles prints no
figure; so does a spur or lock scan whose LMS does not park or ends in
cal_fail. The bench then ends normally with that line missing, so that
signoff fails the row as not measured while the other rows keep their
figures (a non-zero exit voids every figure of the run).
doc/model_logic.md holds the runs.

Accuracy of the figures (each a model figure on the measured Plant):
- bw_mhz, pm_deg: ib_cp and the taps from .op (default reltol 1e-3, rshunt
  1e12); K_vco from the tuning curves, default reltol (1e-3), trap,
  a step of 50 a cycle at the fastest band of each chain (20 ps at most),
  each band's frequency by least squares over 3 periods after the 2 edges
  that follow its switch (a chain's first band: after 8 ns of start-up).
  Against 100 ns runs at a fixed band and vctrl from the DC point (16 ps,
  read over 92 to 100 ns; ss_hot, bands 0 and 3 at the three vctrl): the
  chains read the frequencies 0.06 to 0.44% low, by about as much at the
  three vctrl of a band, so the segments' K_vco within 1% (-0.9 to +0.8%).
  ge_obuf's duty loop dips vtrim for about 30 ns after the start, and the
  frequency creeps up by 0.1% more from 50 to 100 ns (the fastest band the
  most): no short run is settled to better than that. The former staircase
  runs (one a band, 12 ns after each vctrl step) read 0.01 to 0.39% low, the
  0.45 V points the most, K_vco within -0.0 to +1.3%. The loop model
  itself is exact between events (ge_model), 0.5 ns Gauss-Legendre phase steps.
- spur_dbc (12.x on range 0's code sweep, 19.x on range 1's), cal_fail_flag:
  the DTC runs of ge.dtc_char (reltol 1e-4, 100 ps step at most, ge_bias
  feeding ib: code delays within 3.3 ps of reltol 1e-5); the spur at 0.3 and
  0.5 V is not run (a trim scan and a range-0 code sweep an amplitude, about
  14.5 minutes wall each in CI beside the loop bench: the bench would pass its
  45 minutes).
- the pump's zeros: charge decks at reltol 1e-4, trtol 2, 1 ns steps at most
  (within 0.9 ps of reltol 1e-5 and 10 ps steps, spe bench); the sign
  threshold on a 4 ps grid (+-2 ps), default reltol 1e-3, 1 ns steps at most;
  the ofs step from operating points at reltol 1e-4 (vctrl 0.85 V).
- lock_error_ps: the worst |reference - divider| at the PFD over
  analysis.LOCK_NS (nine channels 612 to 994 MHz whose fractions walk all 128
  codes), each run as the chip runs it (its band, the icp rule, the lock-point
  loop and the trim LMS from the trim whose measured full scale is 127/128 of
  T_out) until the trim parks, then read over 512 cycles; the loop bench reads
  the same statistic over its last 32 cycles; the pump's zero and ofs step
  at each channel's point and the sign flop's threshold (measured here).
- lock_time_us: STATUS read every 4 reference cycles (the time is late by at
  most 4 cycles and one APB read, 0.12 us); the model as above, the sign's
  noise 0 (not measured), the ring's start after pd falls the typed-in
  case's (ss_hot's bound and tau, benches/logic).
- jitter_ps (tt): an estimate from the ISF and .noise (ge.jitter: reltol 1e-4,
  1/100 of a cycle, 2 fC against 5 fC kicks as its linearity check), at the
  band and vctrl that this bench's curve of the band gives for 810 MHz, the
  ISF run's own frequency held within 0.5% of it; the loop at the icp rule's
  code, K_vco of the band's segment at the lock's vctrl, and this bench's
  R1, C1 and C2 with ge_vco's input.
"""
import dataclasses
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import Future, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
# this script's own folder would shadow the model package of the same name
sys.path = [p for p in sys.path if Path(p or ".").resolve() != Path(__file__).resolve().parent]
sys.path.insert(0, str(ROOT))

from ge import dtc_char, jitter, lpf_char, plant_io, pump_zero, spice, vco_char  # noqa: E402
from ge import vctrl_load  # noqa: E402
from ge.measure import MeasureError  # noqa: E402
from ge.spice import Corner, SimError  # noqa: E402
from ge.pump_bias import corner_res, pump_bias, variant  # noqa: E402
from model import analysis, icp_table  # noqa: E402
from model.ge_model import (ModelError, Plant, endpoint_dtc, measured_dtc,  # noqa: E402
                            ranged_dtc)

F_REF = 50e6
AMPLITUDE = 0.4                    # the specification's nominal peak
TUNE_V = [0.45, 0.85, 1.25]
V_MID = analysis.V_MID             # the band search's vpre: the walk's mid-range point
FIRST_BAND = 3
FIRST_CHAIN = (3, 4, 5)            # the first mid-range chain, from FIRST_BAND slower
FIRST_CHAIN_STEP_PS = 17.0         # 50 a cycle up to 1.15 GHz (band 3 at 0.85 V: 632 to 1062)
DEFAULT_BAND_RATIO = 1.1           # one band step at mid-range, when one band is measured
FAST_MARGIN = 1.1                  # a predicted top frequency's margin (the ratio grows faster)
SLOW_STRETCH = 1.15                # the ratio falls toward the slow codes (tt: 1.13 to 1.085)
HIGH_OVER_MID = 1.2                # f(1.25 V) / f(0.85 V) at most (1.14 to 1.18 seen)
CHANNEL_LOW, CHANNEL_HIGH = 600e6, 1000e6
SPUR_SWEEP_N = 12.5                # code sweep's channel: the largest full scales
LOCK_SWEEP_N = 19.0                # range 1's code sweep: the middle of range 1's channels
CIN_F = 810e6                      # ge_vco's input read on the band of this channel (jitter's)
CIN_V = (0.45, 0.65, 0.85, 1.05, 1.25)  # and at these vctrl: 0.60 to 0.29 pF at tt, bowed
SPUR_N = [12.04, 12.1, 12.2, 12.3, 12.33, 12.34, 12.4, 12.5, 12.6, 12.66, 12.67, 12.7,
          12.8, 12.9, 12.96]
# the spur's channels in range 1 (analysis.spur_channels' 19.x), on range 1's code sweep
SPUR_N_RANGE1 = [19.04, 19.33, 19.34, 19.5, 19.66, 19.67, 19.8, 19.96]
CAL_N = 12.04
CAL_RATIO = 1.5
# ge_ctrl around the measured plant (benches/model_logic): the lock case's channel
# (990 MHz, the lock row's and the logic bench's start-up channel, range 1) and the
# calibration case's; the band search's bands of both are measured
LOCK_LOGIC_N = 19.8
LOGIC_N = (LOCK_LOGIC_N, CAL_N)
LOGIC_RUN = ROOT / "benches" / "model_logic" / "run.py"
SEARCH_MARGIN = 0.01               # a band this close to a channel may go either way in the search
RES_SPREAD = {"nom": 1.0, "high": 1.14, "low": 0.86}
CAP_SPREAD = {"nom": 1.0, "high": 1.115, "low": 0.885}


def log(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# filter
# ----------------------------------------------------------------------------
def rescap(corner):
    """The res and cap corners that this corner's header includes."""
    res = corner_res(corner)
    cap = re.search(r"parameters_cap_(\w+)\.spice", Path(corner.header).read_text())
    if not cap or cap.group(1) not in CAP_SPREAD:
        raise SimError(f"no cap corner found in {corner.header}")
    return res, cap.group(1)


# ----------------------------------------------------------------------------
# the pump's bias
# ----------------------------------------------------------------------------
def pump_table(corner, temps=(-40, 125)):
    """ib_cp against R1 (lpf_char's r1 in the same header) at the corner's own
    temperature and at temps, each at the low, nominal and high res parameters:
    rows (temperature or None, res, ib_cp A, r1 Ohm)."""
    rows = []
    for temp in (None, *temps):
        for res in ("low", "nom", "high"):
            ib, _ = pump_bias(corner, res, temp)
            name = f"res_{res}" + ("" if temp is None else f"_t{temp:g}")
            folder = corner.folder / "pump_bias" / f"lpf_{name}"
            at = variant(corner, res, temp, folder / "header.spice")
            r1 = lpf_char.filter_values(at, folder)["r1"]
            rows.append((temp, res, ib, r1))
    return rows


def pump_runs(corner, res):
    """ib_cp at the corner and at the low, nominal and high res parameters (same
    temperature, process and supply): {res: ib_cp}, and the corner's vpre taps."""
    ib = {}
    for name in ("low", "nom", "high"):
        ib[name], taps = pump_bias(corner, name)
        if name == res:
            corner_taps = taps
    return ib, corner_taps


# ----------------------------------------------------------------------------
# ring
# ----------------------------------------------------------------------------
class Ring:
    """Three-point tuning curves (0.45, 0.85, 1.25 V) of the bands that the
    channels choose, from band chains (vco_char.chain: one transient at a
    fixed vctrl, the band bits stepped inside it).

    The mid-range chains come first: they give analysis.walk_bands the
    0.85 V frequency that chooses the bands, from FIRST_BAND out; a band the
    walk asks for beyond the measured ones starts a chain of the bands that
    the measured band ratio predicts (plan_extension). Then one chain at
    0.45 V and one at 1.25 V run the walked bands.
    """

    def __init__(self, corner, chain=None):
        self.corner = corner
        self.chain = chain or (lambda bands, vctrl, step: vco_char.chain(
            corner, bands, vctrl, corner.folder / "osc", step))
        self.mid = {}

    def _run(self, bands, vctrl, step):
        rows = self.chain(bands, vctrl, step)
        if [row["band"] for row in rows] != list(bands):
            raise SimError(f"chain at {vctrl} V returned bands {[row['band'] for row in rows]}, "
                           f"not {list(bands)}")
        freq = [row["freq"] for row in rows]
        log(f"chain at {vctrl:.2f} V, {step:g} ps: "
            + " ".join(f"{b}: {f / 1e6:.1f}" for b, f in zip(bands, freq)) + " MHz")
        return dict(zip(bands, freq))

    def mid_freq(self, band):
        """The band's frequency at V_MID, running a mid-range chain when not measured."""
        if band not in self.mid:
            bands, step = plan_extension(self.mid, band)
            self.mid.update(self._run(bands, V_MID, step))
        return self.mid[band]

    def curves(self, search_n=()):
        """{band: (vctrl array, frequency array)} of the walked bands, and of every
        band that ge_band's search visits at the channels search_n (search_bands)."""
        walked = analysis.walk_bands(lambda b: (np.array([V_MID]), np.array([self.mid_freq(b)])),
                                     FIRST_BAND, CHANNEL_LOW, CHANNEL_HIGH, vco_char.BANDS)
        searched = search_bands(self.mid_freq, search_n, F_REF)
        extra = sorted(searched - set(walked))
        if extra:
            log(f"bands {extra} beyond the walk: ge_band's search visits them at N = "
                + ", ".join(f"{n:g}" for n in search_n))
        # every band between the ends (all measured at V_MID: the chains are contiguous)
        ends = set(walked) | searched
        bands = [b for b in sorted(self.mid) if min(ends) <= b <= max(ends)]
        if bands != list(range(min(ends), max(ends) + 1)):
            raise SimError(f"bands {min(ends)} to {max(ends)} not all measured at {V_MID} V")
        top = self.mid[bands[0]]
        # the fastest band bounds the others; 0.45 V runs slower than 0.85 V,
        # and 1.25 V about 1.15 times faster (1.2 as the bound; finer reruns if not)
        low = self._run(bands, TUNE_V[0], vco_char.step_for(top))
        high = self._run(bands, TUNE_V[2], vco_char.step_for(HIGH_OVER_MID * top))
        out = {}
        for b in bands:
            freq = np.array([low[b], self.mid[b], high[b]])
            log(f"band {b:2d}: " + " ".join(f"{f / 1e6:7.1f}" for f in freq) + " MHz")
            out[b] = (np.array(TUNE_V), freq)
        return out


def search_bands(mid_freq, n_values, f_ref, count=16, margin=SEARCH_MARGIN):
    """Every band that ge_ctrl drives at the channels n_values: band 0, ge_band's
    reset value, from pd's fall through the ring's wait (the ring runs on it,
    vctrl held at the search's vpre), and the bands of the search: the
    successive approximation from bit 3 (a trial band faster than the channel
    keeps its bit), then the result and the next slower band. mid_freq(band):
    the band's frequency at the search's vpre (measured when asked); a trial
    within margin of the channel is followed both ways. None without channels."""
    if not n_values:
        return set()
    seen = {0}
    mid_freq(0)

    def visit(best, bit, target):
        if bit < 0:
            seen.update(b for b in (best, best + 1) if b < count)
            return
        trial = best | (1 << bit)
        seen.add(trial)
        f = mid_freq(trial)
        if f >= target * (1 - margin):
            visit(trial, bit - 1, target)
        if f <= target * (1 + margin):
            visit(best, bit - 1, target)
    for n in n_values:
        visit(0, 3, n * f_ref)
    return seen


def plan_extension(mid, band):
    """Bands and step (ps) of the next mid-range chain that measures `band`.

    mid: {band: frequency at V_MID} measured so far. The first chain runs
    FIRST_CHAIN. A faster band (lower code) than any measured starts a chain
    reaching down to the band that the measured ratio of neighbouring bands
    predicts at CHANNEL_HIGH or above, a slower one up to the band predicted
    at CHANNEL_LOW or below; each in code order, at 50 steps a cycle of the
    fastest band's (predicted) frequency.
    """
    if not 0 <= band < vco_char.BANDS:
        raise ValueError(f"band {band} outside 0..{vco_char.BANDS - 1}")
    if not mid:
        bands = list(FIRST_CHAIN)
        if band not in bands:
            raise ValueError(f"band {band} is not in the first chain {FIRST_CHAIN}")
        return bands, FIRST_CHAIN_STEP_PS
    known = sorted(mid)
    if known[0] < band < known[-1]:
        raise ValueError(f"band {band} lies inside the measured bands {known}")
    if band < known[0]:
        edge, near = known[0], known[:2]
        ratio = band_ratio(mid, near)
        count = max(edge - band, math.ceil(math.log(CHANNEL_HIGH / mid[edge]) / math.log(ratio)))
        bands = list(range(max(0, edge - count), edge))
        top = FAST_MARGIN * mid[edge] * ratio ** len(bands)
    else:
        edge, near = known[-1], known[-2:]
        ratio = band_ratio(mid, near)
        count = max(band - edge, math.ceil(SLOW_STRETCH * math.log(mid[edge] / CHANNEL_LOW)
                                           / math.log(ratio)))
        bands = list(range(edge + 1, min(vco_char.BANDS, edge + count + 1)))
        top = mid[edge]          # the measured neighbour bounds the chain
    return bands, vco_char.step_for(top)


def band_ratio(mid, bands):
    """Mid-range frequency ratio of one band step, from two measured bands (else 1.1)."""
    if len(bands) < 2:
        return DEFAULT_BAND_RATIO
    a, b = sorted(bands)
    ratio = (mid[a] / mid[b]) ** (1 / (b - a))
    if not ratio > 1:
        raise SimError(f"band {a} does not run faster than band {b} at {V_MID} V")
    return ratio


# ----------------------------------------------------------------------------
# DTC
# ----------------------------------------------------------------------------
def full_scales(corner, amplitude, settings, name):
    scales, measured = dtc_char.sweep_full_scale(corner, amplitude, settings,
                                                 corner.folder / "dtc", name)
    for (trim, rng), scale in zip(settings, scales):
        log(f"{name}: trim {trim:3d} rng {rng}: full scale {scale * 1e9:.4f} ns")
    return np.array(scales), np.array(measured)


def spur_dtc(corner):
    """DTC at the nominal amplitude: trim scan of range 0 and a code sweep at N = 12.5.

    Returns the measured curve, the trim rule of each channel, the range-0
    scan's (trim, full scale) pairs and the sweep's record (plant_io.sweep_record).
    """
    settings = [(t, 0) for t in dtc_char.COARSE]
    scales, _ = full_scales(corner, AMPLITUDE, settings, "trims_r0")
    target = 127 / 128 / (SPUR_SWEEP_N * F_REF)
    finite = scales[np.isfinite(scales)]
    if finite.size < 2 or not finite.min() <= target <= finite.max():
        raise SimError(f"range 0 does not reach {target * 1e9:.3f} ns at {AMPLITUDE} V")
    trim, rng = dtc_char.interpolate_trim(settings, list(scales), target)
    pairs = [(t, s) for (t, _), s in zip(settings, scales) if np.isfinite(s)]
    curve, record = code_sweep(corner, trim, rng, pairs)

    def trim_for(n):
        want = 127 / 128 / (n * F_REF)
        t = float(np.interp(want, [s for _, s in pairs], [t for t, _ in pairs]))
        return int(round(t)), rng
    return curve, trim_for, pairs, record


def code_sweep(corner, trim, rng, pairs):
    """The DTC's measured curve: every code in accumulator order at one trim and range,
    with the range's trim scan pairs [(trim, full scale)] for the other trims; and
    its record for the plant file."""
    codes = dtc_char.accumulator_order()
    delays = dtc_char.measure_codes(corner, AMPLITUDE, trim, rng, codes, corner.folder / "dtc")
    if not np.all(np.isfinite(delays)):
        raise SimError(f"range {rng} code sweep at trim {trim}: a code gave no edge")
    inl, _, _ = dtc_char.inl_best_line(codes, delays)
    log(f"code sweep at trim {trim} rng {rng}: full scale "
        f"{(delays[codes.index(127)] - delays[codes.index(0)]) * 1e9:.4f} ns, INL {inl * 1e12:.1f} ps")
    return (measured_dtc(codes, delays, trim, rng, scales=pairs),
            plant_io.sweep_record(codes, delays, trim, rng, pairs))


def lock_dtc(corner, curve0, pairs0, record0):
    """Range 1 at the nominal amplitude for the lock scan: its trim scan and a
    code sweep at the trim of N = LOCK_SWEEP_N. Returns the curve of both
    ranges (range 0: the spur's sweep), the scans {rng: [(trim, full scale)]}
    and both sweeps' records {rng: plant_io.sweep_record}."""
    settings = [(t, 1) for t in dtc_char.COARSE]
    scales, _ = full_scales(corner, AMPLITUDE, settings, "trims_r1")
    pairs1 = [(t, s) for (t, _), s in zip(settings, scales) if np.isfinite(s)]
    scans = {0: pairs0, 1: pairs1}
    if len(pairs1) < 2:
        raise SimError("range 1: fewer than two trims gave edges at codes 0 and 127")
    # the sweep's trim: full scale 127/128 of T_out at LOCK_SWEEP_N, held below the LMS's ceiling
    want = 127 / 128 / (LOCK_SWEEP_N * F_REF)
    trim = int(round(np.interp(want, [s for _, s in pairs1], [t for t, _ in pairs1])))
    trim, rng = min(trim, analysis.TRIM_CEILING), 1
    curve1, record1 = code_sweep(corner, trim, rng, pairs1)
    return ranged_dtc({0: curve0, 1: curve1}), scans, {0: record0, 1: record1}


def cal_amplitude(corner, scale_top):
    """Amplitude at which trim 255 of range 0 spans one period at N = 12.04.

    scale_top: full scale at trim 255, range 0, at AMPLITUDE. A second run at
    the amplitude that 1/amplitude scaling predicts gives a second point; the
    amplitude is interpolated in 1 / full scale between the two.
    """
    period = 1 / (CAL_N * F_REF)
    guess = AMPLITUDE * scale_top / period
    scales, _ = full_scales(corner, guess, [(255, 0)], "cal_top")
    if not np.isfinite(scales[0]):
        raise SimError(f"no edge at trim 255 at {guess:.3f} V")
    found = analysis.amplitude_for_scale(AMPLITUDE, scale_top, guess, scales[0], period)
    log(f"largest trim spans {period * 1e9:.4f} ns at {found:.4f} V "
        f"(full scale {scale_top * 1e9:.4f} ns at {AMPLITUDE} V, "
        f"{scales[0] * 1e9:.4f} ns at {guess:.4f} V)")
    return found


def cal_dtc(corner, scale_top):
    """The calibration-failure case's DTC: five trims of both ranges at 1.5 times
    the amplitude at which the largest trim spans one period at N = 12.04.
    Returns the amplitude and the record (settings, delays of codes 0 and 127,
    amplitude) whose endpoint curve (endpoint_dtc) the calibration case runs."""
    amplitude = CAL_RATIO * cal_amplitude(corner, scale_top)
    settings = [(t, r) for r in (0, 1) for t in dtc_char.COARSE]
    _, measured = full_scales(corner, amplitude, settings, "cal_trims")
    endpoint_dtc(settings, measured)          # the curve must build
    return amplitude, (settings, [float(m) for m in measured], amplitude)


def dtc_runs(corner, spur_ready, lock_ready):
    """Every DTC deck, one after another: the spur's, whose results go to the
    Future spur_ready as soon as they are in, range 1's for the lock scan
    (lock_ready), then the calibration case's (returned: amplitude, curve)."""
    try:
        curve, trim_for, pairs, record0 = spur_dtc(corner)
    except BaseException as exc:
        spur_ready.set_exception(exc)
        lock_ready.set_exception(exc)
        raise
    spur_ready.set_result((curve, trim_for))
    try:
        lock_ready.set_result(lock_dtc(corner, curve, pairs, record0))
    except BaseException as exc:
        lock_ready.set_exception(exc)
        raise
    return cal_dtc(corner, dict(pairs)[255])


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    kids = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + kids.ru_utime + kids.ru_stime


def ring_runs(corner):
    """The filter's .ac run, the ring's chains, then ge_vco's input on vctrl:
    R1, C1, C2, the curves and c_in ((vctrl V), (F)) at CIN_V on the band that
    CIN_F takes (one deck, an .ac run at each vctrl; the band does not move it:
    bands 0 and 15 at tt read alike within 0.1 fF)."""
    values = lpf_char.filter_values(corner)
    values["ib_cp"], values["vpre"] = pump_runs(corner, rescap(corner)[0])
    curves = Ring(corner).curves(search_n=LOGIC_N)
    band = cin_band(curves)
    caps = vctrl_load.input_capacitances(corner, band, CIN_V, corner.folder / "vctrl_load")
    log(f"ge_vco input on vctrl, band {band}: " + ", ".join(
        f"{v:.2f} V {c * 1e15:.1f} fF" for v, c in zip(CIN_V, caps))
        + f" (at {vctrl_load.LOOP_FREQ / 1e6:g} MHz, flat within {vctrl_load.FLAT:.0%} "
        "from 0.1 to 10 MHz)")
    return values, curves, (tuple(CIN_V), tuple(caps))


def cin_band(curves):
    """The band whose 0.85 V frequency lies nearest CIN_F."""
    return min(curves, key=lambda b: abs(float(np.interp(V_MID, *curves[b])) - CIN_F))


def jitter_point(plant, curves):
    """The jitter row's operating point at 810 MHz: the band and vctrl that this
    bench's curves give (no second band search)."""
    band, _ = analysis.band_for(plant, jitter.F_OUT)
    return jitter.operating_point(band, *curves[band])


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="model bench at one corner (signoff's, "
                                     "else tt)")
    parser.add_argument("--plot", default=None,
                        help="at tt, also write the phase-noise plot (L(f) by source) here")
    parser.add_argument("--pump-bias", action="store_true",
                        help="only ge_bias's ib_cp against R1 at the corner, at -40 and 125 C, "
                             "each at the three res parameter sets (outside signoff: --corner)")
    parser.add_argument("--corner", default=None, help="outside signoff: the corner (tt)")
    args = parser.parse_args(argv)
    start = time.time()
    corner = Corner(corner=args.corner) if args.corner else Corner()
    if args.pump_bias:
        for temp, res, ib, r1 in pump_table(corner):
            print(f"{corner.name} {'own' if temp is None else f'{temp:g} C'} res {res}: "
                  f"ib_cp {ib * 1e6:.3f} uA, R1 {r1 / 1e3:.3f} kOhm, ib_cp x R1 {ib * r1:.4f} V")
        log(f"pump bias at {corner.name}: {cpu_seconds() / 60:.2f} CPU-minutes, "
            f"{(time.time() - start) / 60:.2f} minutes")
        return 0
    res, cap = rescap(corner)
    # two ngspice runs at once at most: the filter's and ring's in one thread, the
    # DTC's in another; the model's scans as soon as their runs are in; at tt the
    # jitter's runs (two at a time) once both threads are done
    spur_ready, lock_ready = Future(), Future()
    with ThreadPoolExecutor(2) as pool, ThreadPoolExecutor(1) as later:
        ring_job = pool.submit(ring_runs, corner)
        cal_job = pool.submit(dtc_runs, corner, spur_ready, lock_ready)
        values, curves, c_in = ring_job.result()
        r1, c1, c2 = values["r1"], values["c1"], values["c2"]
        log(f"{corner.name}: R1 {r1 / 1e3:.2f} kOhm, C1 {c1 * 1e12:.3f} pF, "
            f"C2 {c2 * 1e12:.3f} pF (res {res}, cap {cap}); ge_vco's input on vctrl "
            f"{min(c_in[1]) * 1e12:.3f} to {max(c_in[1]) * 1e12:.3f} pF adds to C2")
        ib = values["ib_cp"][res]
        log(f"{corner.name}: ge_bias's ib_cp {ib * 1e6:.3f} uA (res {res}; "
            + ", ".join(f"{k} {v * 1e6:.3f}" for k, v in values["ib_cp"].items())
            + f" uA at the res corners), ib_cp x R1 {ib * r1:.4f} V; vpre taps "
            + ", ".join(f"{v:.4f}" for v in values["vpre"]) + " V; pump "
            + ", ".join(f"{a * 1e6:.2f}" for a in icp_table.pump_amps(ib)) + " uA")
        plant = Plant(bands=curves, r1=r1, c1=c1, c2=c2, c_in=c_in, corner=corner.name,
                      icp_amps=icp_table.pump_amps(ib), vpre=tuple(values["vpre"]))
        # the pump's zero at every channel's operating point, its ofs step and the
        # sign flop's threshold: in the ring's thread, now free
        points = pump_zero.points_for(plant, [*analysis.LOCK_NS, *SPUR_N, *SPUR_N_RANGE1,
                                              *LOGIC_N], neighbours=LOGIC_N)
        pump_job = pool.submit(pump_runs_timed, corner, points)
        noise_job = None
        if corner.name == "tt":
            # the jitter row is set at 810 MHz, typical: an estimate from the ISF and .noise
            noise_job = later.submit(jitter_after, cal_job, corner, jitter_point(plant, curves),
                                     plant, args.plot)
        figures = loop_figures(plant, res, cap, values["ib_cp"])
        pump = pump_job.result()
        spur_curve, spur_trim_for = spur_ready.result()
        lock_curve, scans, sweeps = lock_ready.result()
        # a scan that cannot give its figure prints no line (signoff fails that row)
        # and leaves the bench's other figures standing
        figures.update(attempt("spur", spur_figures, plant, pump, spur_curve, spur_trim_for,
                               lock_curve, scans))
        figures.update(attempt("lock scan", lock_figures, plant, pump, lock_curve, scans))
        _, cal = cal_job.result()
        path = write_plant_file(corner, plant, sweeps, cal, pump)
        logic = logic_runs(corner, path)
        noise = noise_job.result() if noise_job else None

    print(f"bw_mhz = {figures['bw_min'] / 1e6:.4f}")
    print(f"bw_mhz = {figures['bw_max'] / 1e6:.4f}")
    print(f"pm_deg = {figures['pm_min']:.3f}")
    if "spur_dbc" in figures:
        print(f"spur_dbc = {figures['spur_dbc']:.3f}")
    if "lock_error_s" in figures:
        print(f"lock_error_ps = {figures['lock_error_s'] * 1e12:.3f}")
    # ge_ctrl around the measured plant: a case that did not run prints nothing
    for name in ("lock", "cal"):
        if logic[name]["line"]:
            print(logic[name]["line"])
    if noise is not None:
        print(f"jitter_ps = {noise['jitter_ps']:.4f}")
        for name, value in noise.items():
            if name != "jitter_ps":
                log(f"jitter: {name} {value:.4g}")
    log(f"model bench at {corner.name}: {cpu_seconds() / 60:.2f} CPU-minutes "
        f"(ge_ctrl's runs {sum(r['cpu_s'] for r in logic.values()) / 60:.2f} of them), "
        f"{(time.time() - start) / 60:.2f} minutes")
    # a case that gave no figure prints no line, so signoff fails its row; the
    # bench's other figures stand (a non-zero exit would void them all)
    for name in ("lock", "cal"):
        if not logic[name]["line"]:
            log(f"model: ge_ctrl around the measured plant, case {name}: no figure "
                f"({logic[name]['error']})")
    return 0


def attempt(name, scan, *args):
    """The scan's figures, or none (logged) when the model cannot give them."""
    try:
        return scan(*args)
    except ModelError as exc:
        log(f"model: {name}: no figure: {exc}")
        return {}


def jitter_after(cal_job, corner, op, plant, plot=None):
    """The jitter's figures, once the DTC's thread is done (None if it failed): at
    the icp rule's code, with the plant's filter and ge_vco's input in C2. The
    phase-noise plot goes to the run's folder and, if given, to plot as well."""
    wait([cal_job])
    if cal_job.exception() is not None:
        return None
    path = corner.folder / "phase_noise_tt.png"
    out = jitter.jitter_figures(corner, plot=path, op=op, log=log, plant=plant)
    if plot:
        Path(plot).write_bytes(path.read_bytes())
    return out


def loop_figures(plant, res, cap, ib_cp):
    """Least and greatest bandwidth and least margin over the channels.

    ib_cp: {res corner: ge_bias's ib_cp} at this corner's process, temperature
    and supply; the pump current follows it over the res spread (plant.icp_amps
    holds the pump at this corner's own res)."""
    # bandwidth over the res/cap spread about the nominal res/cap at this temperature
    r_nom, c_nom = RES_SPREAD[res], CAP_SPREAD[cap]
    names = ("low", "nom", "high")
    res_factors = [RES_SPREAD[k] / r_nom for k in names]
    cap_factors = [f / c_nom for f in (CAP_SPREAD["low"], 1.0, CAP_SPREAD["high"])]
    pump_factors = [ib_cp[k] / ib_cp[res] for k in names]
    log("pump current over the res spread: " + ", ".join(
        f"R1 x {r:.3f}: I_cp x {p:.3f} (I_cp R1 x {r * p:.4f})"
        for r, p in zip(res_factors, pump_factors)))
    scan = analysis.bw_pm_scan(plant, analysis.channels(CHANNEL_LOW, CHANNEL_HIGH),
                               res_factors=res_factors, cap_factors=cap_factors,
                               pump_factors=pump_factors)
    for row in scan["rows"]:
        log(f"{row['f_out'] / 1e6:6.1f} MHz band {row['band']:2d} vctrl {row['vctrl']:.3f} "
            f"K_vco {row['kvco'] / 1e6:6.1f} MHz/V icp {row['icp']} "
            f"({plant.icp_amps[row['icp']] * 1e6:.2f} uA): "
            f"f_c {row['bw_min'] / 1e6:.3f} to {row['bw_max'] / 1e6:.3f} MHz, "
            f"margin {row['pm_min']:.1f} deg")
    return {"bw_min": scan["bw_min"], "bw_max": scan["bw_max"], "pm_min": scan["pm_min"]}


def with_pump(plant, pump, n):
    """The plant with the pump's zero and ofs step at channel n's operating point
    (its icp code by the rule and its vctrl) and the sign flop's threshold."""
    code, vctrl = pump_zero.operating_point(plant, n)
    return plant_io.with_pump(plant, {"pump": pump}, code, vctrl), code, vctrl


def lock_figures(plant, pump, dtc, scans):
    """The worst locked phase error over channels that walk every DTC code, on
    the measured curves of both ranges, each channel with the pump's zero and
    ofs step at its operating point and the sign flop's threshold."""
    lock_plant = dataclasses.replace(plant, dtc_delay=dtc)
    rows = []
    for n in analysis.LOCK_NS:
        at, code, vctrl = with_pump(lock_plant, pump, n)
        out = analysis.lock_scan(at, [n], lambda n: analysis.lock_trim(scans, n, F_REF),
                                 switch=lambda n, rng: analysis.lock_trim(scans, n, F_REF,
                                                                          ranges=(1 - rng,)))
        row = out["rows"][0]
        rows.append(row)
        log(f"lock at {row['f_out'] / 1e6:.3f} MHz (N {row['n']:.7g}, {row['codes']} codes): "
            f"band {row['band']} icp {row['icp']} rng {row['rng']} trim {row['trim0']} to "
            f"{row['trim']} ofs {row['ofs']}; pump zero {at.pump_offset_s * 1e12:+.2f} ps "
            f"(icp {code}, {vctrl:.3f} V), ofs step {at.ofs_step_s * 1e12:+.3f} ps, sign "
            f"threshold {at.sign_offset_s * 1e12:+.1f} ps; worst |error| "
            f"{row['worst_s'] * 1e12:.1f} ps, mean {row['mean_s'] * 1e12:.1f} ps over "
            f"{analysis.LOCK_RECORD} cycles from cycle {row['record_from']} (drift "
            f"{row['drift_s'] * 1e12:.2f} ps)"
            + (", after the LMS railed in the other range" if row["switched"] else "")
            + (", trim at its rail (cal_fail)" if row["cal_fail"] else ""))
    return {"lock_error_s": max(row["worst_s"] for row in rows)}


def spur_figures(plant, pump, curve, trim_for, ranged, scans):
    """The worst spur after the LMS parks: SPUR_N from trim_for's trims in range 0
    (its code sweep, curve), SPUR_N_RANGE1 from the trims of the lock's rule
    (range 1 from N = 18); every channel on both ranges' curves (ranged: range
    0's is curve), since ge_lms may switch range at a rail; each channel with
    the pump's zero and ofs step at its operating point and the sign flop's
    threshold."""
    rows = []
    base = dataclasses.replace(plant, dtc_delay=ranged)
    for n in [*SPUR_N, *SPUR_N_RANGE1]:
        if n in SPUR_N:
            rule = trim_for
        else:
            rule = lambda n: analysis.lock_trim(scans, n, F_REF)  # noqa: E731
        at, code, vctrl = with_pump(base, pump, n)
        row = analysis.spur_scan(at, [n], rule)["rows"][0]
        rows.append(row)
        log(f"N {row['n']:.2f}: spur {row['dbc']:.1f} dBc at {row['offset_hz'] / 1e6:.3f} MHz, "
            f"rng {row['rng']} trim {row['trim0']} to {row['trim']}, record from cycle "
            f"{row['record_from']}; pump zero {at.pump_offset_s * 1e12:+.2f} ps (icp {code}, "
            f"{vctrl:.3f} V)"
            + (", trim at its rail (cal_fail)" if row["cal_fail"] else ""))
    unsettled = [row["n"] for row in rows if not row["parked"]]
    if unsettled:
        raise ModelError(f"the LMS did not park before the spur record at N = {unsettled}")
    return {"spur_dbc": max(row["dbc"] for row in rows)}


# ----------------------------------------------------------------------------
# the pump's zero, the plant file and ge_ctrl around it
# ----------------------------------------------------------------------------
def pump_runs_timed(corner, points):
    """pump_zero.measure at points in the run folder's pump_zero, as the plant
    file's pump record; logs its CPU (its ngspice runs are this thread's only)."""
    start = time.time()
    out = pump_zero.measure(corner, points, corner.folder / "pump_zero", log=log)
    log(f"pump zero and sign threshold: {len(points)} points, "
        f"{(time.time() - start) / 60:.2f} minutes")
    return plant_io.pump_record(out["points"], out["sign_offset_s"], out["ofs_step_s"])


def write_plant_file(corner, plant, sweeps, cal, pump):
    """The measured plant as JSON in the run folder (ge.plant_io), the DTC's reset
    state from ge_dtc's latches in the corner's netlist."""
    reset = plant_io.dtc_reset_state(Path(corner.netlist).read_text())
    data = plant_io.plant_record(plant, sweeps, cal, pump, reset,
                                 extra={"sign_noise": "not measured (0)",
                                        "ring_start": "the typed-in case's (benches/logic)"})
    path = plant_io.write_plant(corner.folder / "plant.json", data)
    plant_io.read_plant(path)
    log(f"plant file {path}: bands {sorted(plant.bands)}, DTC reset code {reset[0]} trim "
        f"{reset[1]} rng {reset[2]}, sign threshold {pump['sign_offset_s'] * 1e12:+.1f} ps, "
        f"{len(pump['points'])} pump points")
    return path


def logic_case(case, plant_path, folder):
    """One case of ge_ctrl around the plant (benches/model_logic/run.py) as a child
    process: {"line": its figure line or None, "error", "cpu_s", "wall_s"}."""
    start = time.time()
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "run.log", "w") as err:
        child = subprocess.Popen([sys.executable, str(LOGIC_RUN), case, "--plant",
                                  str(plant_path), "--folder", str(folder)],
                                 stdout=subprocess.PIPE, stderr=err, text=True)
        out = child.stdout.read()
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    wall = time.time() - start
    want = "lock_time_us" if case == "lock" else "cal_fail_flag"
    lines = [line for line in out.splitlines() if line.startswith(f"{want} = ")]
    line, error = None, None
    if child.returncode != 0 or len(lines) != 1:
        tail = (folder / "run.log").read_text().strip().splitlines()
        error = tail[-1] if tail else f"exit {child.returncode}"
    else:
        line = lines[0]
    log(f"ge_ctrl around the plant, case {case}: {line or 'no figure: ' + error} "
        f"({cpu / 60:.2f} CPU-minutes, {wall / 60:.2f} minutes)")
    return {"line": line, "error": error, "cpu_s": cpu, "wall_s": wall}


def logic_runs(corner, plant_path):
    """Both cases, one after the other: lock from reset at LOCK_LOGIC_N and the
    calibration-failure reference at CAL_N."""
    return {case: logic_case(case, plant_path, corner.folder / "model_logic" / case)
            for case in ("lock", "cal")}


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, ModelError, MeasureError, dtc_char.DtcError, jitter.JitterError,
            ValueError, OSError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
