# ============================================================================
# analysis.py: bandwidth, spurs and calibration failure from the loop model
# ============================================================================
"""Figures of the model bench, computed on a Plant measured at one corner."""
import dataclasses
import math

import numpy as np

from model import icp_table, lms_rule
from model.ge_model import (Accumulator, Controls, Loop, ModelError, bandwidth_pm, fcw,
                            icp_code_for)

KVCO_DRIFT = 0.12      # K_vco after the band search, over temperature
RES_SPREAD = 0.14      # res_high_po over the res/cap corners
CAP_SPREAD = 0.115     # cap_mim_m3_1 over the res/cap corners
V_MID = 0.85           # band search's vpre (psel 1)
TRIMS = 256
OFS_LIMIT = (lms_rule.OFS_MIN, lms_rule.OFS_MAX)
# ge_lms's constants, from the one source (model/lms_rule.py)
DECISIONS = lms_rule.BLOCK              # signs summed before a trim or ofs step
RNG_START_N = lms_rule.RNG_START_N      # range 1 after load from N = 18 (ge_ctrl: fcw[28:24])
TRIM_CEILING = lms_rule.TRIM_CEILING    # the LMS's highest trim, in both ranges


def channels(low=600e6, high=1000e6, step=10e6):
    """Output channels (Hz) from low to high inclusive."""
    count = int(round((high - low) / step))
    return [low + k * step for k in range(count + 1)]


# ----------------------------------------------------------------------------
# band and icp as the logic chooses them
# ----------------------------------------------------------------------------
def band_for(plant, f_out):
    """Band whose curve reaches f_out with vctrl nearest the search's vpre; (band, vctrl)."""
    best = None
    for band in sorted(plant.bands):
        v = plant.vctrl_for(band, f_out)
        if v is None:
            continue
        if best is None or abs(v - V_MID) < abs(best[1] - V_MID):
            best = (band, v)
    if best is None:
        raise ModelError(f"no measured band reaches {f_out / 1e6:.1f} MHz at {plant.corner}")
    return best


def walk_bands(measure, first, f_low, f_high, count=16):
    """Tuning curves of the bands that channels f_low to f_high choose.

    measure(band) -> (vctrl array, f array), the middle point at the search's
    vpre. From `first`, faster bands (lower codes) are added until one runs at
    f_high or above at mid-range, and slower ones until one runs at f_low or
    below, so that every channel lies between two measured mid-range
    frequencies and its band (nearest mid-range) is among them.
    """
    curves = {first: measure(first)}

    def mid(band):
        vc, fc = curves[band]
        return float(np.interp(V_MID, vc, fc))
    band = first
    while mid(band) < f_high and band > 0:
        band -= 1
        curves[band] = measure(band)
    band = first
    while mid(band) > f_low and band < count - 1:
        band += 1
        curves[band] = measure(band)
    return curves


def kvco_search(plant, band):
    """K_vco (Hz/V) as the logic counts it: the frequencies at the vpre taps of psel 0
    and 2 (plant.vpre: 13/36 and 21/36 of VDD), scaled as if 0.4 V apart."""
    low, high = plant.freq(band, np.array([plant.vpre[0], plant.vpre[2]]))
    return float((high - low) / icp_table.KVCO_SPAN_V)


def bw_pm_scan(plant, channel_list=None, sampled=True, res_factors=None, cap_factors=None,
               pump_factors=None):
    """Unity-gain frequency and phase margin over channels, K_vco drift and res/cap spread.

    Each channel takes its band and the icp that the logic's rule gives from
    the K_vco counted at band search (kvco_search); the pump runs at
    plant.icp_amps of that code; the loop's own gain is the local slope
    of the tuning curve at the locked vctrl, scaled by 1 - 12%, 1 and 1 + 12%,
    with R1 at 1 and 1 +- 14% and C1, C2 at 1 and 1 +- 11.5%; ge_vco's input
    capacitance at the locked vctrl (plant.c_vco) adds to C2. Returns the
    least and greatest bandwidth (Hz), the least phase margin (deg) and one row
    a channel with its extremes. res_factors and cap_factors replace the
    spreads (for a plant measured at a res/cap corner); pump_factors, one a
    res factor, scale the pump current with it (ge_bias's ib_cp measured at
    those res corners over its value at the plant's; 1 if None: a pump
    current that does not follow R).
    """
    res_factors = res_factors or (1 - RES_SPREAD, 1.0, 1 + RES_SPREAD)
    cap_factors = cap_factors or (1 - CAP_SPREAD, 1.0, 1 + CAP_SPREAD)
    pump_factors = pump_factors or (1.0,) * len(res_factors)
    if len(pump_factors) != len(res_factors):
        raise ModelError("one pump factor a res factor")
    rows = []
    for f_out in channel_list or channels():
        band, v = band_for(plant, f_out)
        n = f_out / plant.f_ref
        icp = icp_code_for(n, kvco_search(plant, band))
        kvco = plant.kvco(band, v)
        bws, pms = [], []
        for drift in (1 - KVCO_DRIFT, 1.0, 1 + KVCO_DRIFT):
            for res, pump in zip(res_factors, pump_factors):
                for cap in cap_factors:
                    # the MIM spread scales ge_lpf's C1 and C2, not ge_vco's gate
                    p = dataclasses.replace(plant, r1=plant.r1 * res, c1=plant.c1 * cap,
                                            c2=plant.c2 * cap + plant.c_vco(v), c_in=())
                    fc, pm = bandwidth_pm(p, n, plant.icp_amps[icp] * pump, kvco * drift,
                                          sampled)
                    bws.append(fc)
                    pms.append(pm)
        rows.append(dict(f_out=f_out, band=band, vctrl=v, icp=icp, kvco=kvco,
                         c2=plant.c2_at(v),
                         bw_min=min(bws), bw_max=max(bws), pm_min=min(pms)))
    return dict(bw_min=min(r["bw_min"] for r in rows), bw_max=max(r["bw_max"] for r in rows),
                pm_min=min(r["pm_min"] for r in rows), rows=rows)


# ----------------------------------------------------------------------------
# spurs
# ----------------------------------------------------------------------------
FLAT_TOP = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)


def flat_top(count):
    """Flat-top window: a tone reads its amplitude within 0.01 dB between bins."""
    x = 2 * np.pi * np.arange(count) / count
    return sum((-1) ** j * a * np.cos(j * x) for j, a in enumerate(FLAT_TOP))


def spur_from_phase(phase_cycles, f_ref, guard_bins=6):
    """Largest spur (dBc) and its offset (Hz) in a phase sequence sampled at f_ref.

    phase_cycles: the output's phase error in cycles, one sample a reference
    cycle. A line fit is removed (a frequency offset is no spur), a
    flat-top window is applied and each bin's peak amplitude A gives
    a sideband of 20 log10(pi A) dBc (phase modulation of peak 2 pi A rad).
    Bins within guard_bins of DC are skipped (the window's main lobe).
    """
    x = np.asarray(phase_cycles, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise ModelError("need 64 or more phase samples")
    if not np.all(np.isfinite(x)):
        raise ModelError("phase samples hold nan or inf")
    k = np.arange(x.size)
    x = x - np.polyval(np.polyfit(k, x, 1), k)
    w = flat_top(x.size)
    amp = 2 * np.abs(np.fft.rfft(x * w)) / np.sum(w)
    amp[:guard_bins + 1] = 0.0
    j = int(np.argmax(amp))
    if amp[j] <= 0:
        return -math.inf, 0.0
    return 20 * math.log10(math.pi * amp[j]), j * f_ref / x.size


def calibrate(plant, n, trim0, rng, cycles, band=None, icp=None, ofs0=None, lms_from=0,
              record=0, seed=1, settle_max=0, trim_max=TRIM_CEILING, switched=None):
    """Run the loop at N with ge_lms's lock-point loop and trim LMS (lms_rule.LmsRule).

    The rule is ge_lms edge for edge (tests/test_lms_paths.py): blocks of 64
    decisions, dead zones of +-12 on ofs and trim, trim frozen while r[23]
    has no spread, a step of one a block, the ceiling TRIM_CEILING in both
    ranges, four blocks at a rail still pushing, then the other range once
    where it helps (range 1 too short -> range 0, range 0 too long -> range 1)
    at SAFE_TRIM, else cal_fail, holding the rail. Each model cycle clocks the
    rule once with the residue of that cycle's PFD edge and the sign of the
    edge two cycles before (the RTL's pairing: its sign comes two edges
    after the residue); trim, rng and ofs apply from the next cycle.

    The run starts with the rule's state after load, except that trim0, rng
    and ofs0 start it where the logic's search would be: the state as if the
    LMS had walked there. switched: the range switch already taken; None
    takes it as taken when rng is not the range ge_ctrl starts N in
    (lms_rule.start_range), the only way the logic reaches it. ofs0 defaults
    to the code that centres the plant's lock point on the sign threshold, as
    the lock-point loop would find it. The LMS runs from cycle lms_from on
    (lms_enable). The last `record` cycles' phase error (cycles of the
    output) is returned for spurs, with the PFD's error (reference minus
    divider, s) of the same cycles as errors.

    With settle_max, `cycles` is ignored: the run goes on until the trim has
    parked (its last eight steps lie within three codes) or settle_max cycles
    have passed, and then records `record` cycles (record_from in the result).
    trim_max: the rule's ceiling (ge_lms's TRIM_CEILING unless a test asks).
    The result's trim, rng and ofs are the rule's at the end; cal_fail and
    cal_done its flags; switched whether it took the other range; trims the
    trim after each block.
    """
    if band is None:
        band, v0 = _band(plant, n)
    else:
        v0 = plant.vctrl_for(band, n * plant.f_ref)
        if v0 is None:
            raise ModelError(f"band {band} does not reach N = {n}")
    if icp is None:
        icp = icp_code_for(n, kvco_search(plant, band))
    step = plant.ofs_step_s
    if not step < 0:
        # ge_lms steps ofs up on more ones (the reference leading): that centres
        # the lock point only if a higher code brings the divider's edge earlier
        raise ModelError(f"ofs_step_s {step * 1e12:.3g} ps: ge_lms's lock-point loop needs a "
                         f"negative step (a higher ofs brings the divider's edge earlier)")
    if ofs0 is None:
        ofs0 = int(np.clip(round((plant.sign_offset_s - plant.pump_offset_s) / step), *OFS_LIMIT))
    if not 0 <= int(trim0) <= trim_max or rng not in (0, 1):
        raise ModelError(f"start trim {trim0}, rng {rng}: the LMS reaches trims 0 to {trim_max} "
                         f"of ranges 0 and 1")
    if switched is None:
        switched = rng != lms_rule.start_range(n)
    whole, frac = fcw(n)
    n_exact = whole + frac / (1 << 24)
    lock = -(plant.pump_offset_s + ofs0 * step)
    loop = Loop(plant, v0, lock, seed)
    acc = Accumulator(n)
    rule = lms_rule.LmsRule(trim_ceiling=trim_max)
    rule.start(rng, trim=int(trim0), ofs=int(ofs0), switched=switched)
    signs = [0, 0]           # the signs of the two cycles before, oldest first
    trims, phase, errors = [], [], []
    period = 1.0 / plant.f_ref
    start = None if settle_max else max(cycles - record, 0)
    k = 0
    while start is None or k < start + record:
        if start is None and k % DECISIONS == 0 and (k >= settle_max or parked(trims)):
            start = k
            continue
        mod, code, residue = acc.step()
        r = loop.cycle(Controls(band=band, icp=icp, trim=rule.trim, rng=rule.rng, ofs=rule.ofs,
                                code=code, mod=mod))
        if not r.ref_edge:
            raise ModelError(f"no DTC edge at code {code}, trim {rule.trim}, rng {rule.rng}"
                             + (" (the range the LMS switched to)" if rule.rng != rng else ""))
        rule.lms_enable = k >= lms_from
        if rule.edge(signs[0], residue >> 23):
            trims.append(rule.trim)
        signs = [signs[1], r.sign]
        if start is not None and k >= start:
            phase.append(r.ring_cycles - n_exact * plant.f_ref * (k + 1) * period)
            errors.append(r.error_s)
        k += 1
    return dict(trim=rule.trim, rng=rule.rng, ofs=rule.ofs, cal_fail=rule.cal_fail,
                cal_done=rule.cal_done, switched=rule.rng_switched, trims=trims,
                phase=np.array(phase), errors=np.array(errors), band=band, icp=icp,
                record_from=start)


def parked(trims, steps=8, span=3):
    """True once the last `steps` trim steps lie within `span` codes.

    A sign-sign LMS parks in a dither band: on fractions whose residues sit
    unevenly about 1/2 it wanders a code or two either side of its point.
    """
    return len(trims) >= steps and max(trims[-steps:]) - min(trims[-steps:]) <= span


def amplitude_for_scale(amp_a, scale_a, amp_b, scale_b, want):
    """Amplitude at which the full scale is `want`, from two measured (amplitude, full scale).

    The slicer's full scale goes as 1 / amplitude (the sine's slope at the
    crossing), so 1 / full scale is taken as linear in amplitude.
    """
    values = np.array([amp_a, scale_a, amp_b, scale_b, want], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0) or amp_a == amp_b:
        raise ModelError("need two different amplitudes with positive full scales")
    if scale_a == scale_b:
        raise ModelError("full scale does not change with amplitude")
    slope = (amp_b - amp_a) / (1 / scale_b - 1 / scale_a)
    return float(amp_a + slope * (1 / want - 1 / scale_a))


def _band(plant, n):
    return band_for(plant, n * plant.f_ref)


# cycles the LMS may take to park before a record: from trim 0 to the ceiling,
# the rail's blocks, the range switch and the walk from the safe trim to the
# other rail, and the eight steps that show it parked (ge_lms's worst path);
# a channel that parks earlier stops earlier
SETTLE_CYCLES = lms_rule.BLOCK * (lms_rule.TRIM_CEILING + lms_rule.RAIL_BLOCKS
                                  + lms_rule.SAFE_TRIM + 16)


def spur_scan(plant, channel_ns, trim_for, settle=SETTLE_CYCLES, record=2048):
    """Worst spur (dBc) over channels with the LMS running, and one row a channel.

    trim_for(n) -> (trim, rng): the starting trim. ge_lms's LMS (calibrate)
    moves it from there until it parks (or for settle cycles at most) before
    the record starts, and goes on during the record. A channel that ends in
    cal_fail fails the scan: its spur is not that of a calibrated loop.
    """
    rows = []
    for n in channel_ns:
        trim, rng = trim_for(n)
        out = calibrate(plant, n, trim, rng, 0, record=record, settle_max=settle)
        if out["cal_fail"]:
            raise ModelError(f"N {n}: cal_fail, the trim at its rail ({out['trim']}, range "
                             f"{out['rng']}) from trim {trim}, range {rng}")
        dbc, at = spur_from_phase(out["phase"], plant.f_ref)
        rows.append(dict(n=n, dbc=dbc, offset_hz=at, trim0=trim, trim=out["trim"], rng0=rng,
                         rng=out["rng"], cal_fail=out["cal_fail"], cal_done=out["cal_done"],
                         record_from=out["record_from"],
                         parked=parked(out["trims"][:out["record_from"] // DECISIONS])))
    worst = max(rows, key=lambda r: r["dbc"])
    return dict(spur_dbc=worst["dbc"], worst=worst, rows=rows)


# ----------------------------------------------------------------------------
# locked phase error over every DTC code
# ----------------------------------------------------------------------------
# Channels whose fractions walk every DTC code: odd multiples of 1/128 visit
# each code once in 128 cycles (79/128 and 49/128 lie near the golden ratio's
# fractions, so any 32 cycles spread over the whole code range); the others are
# 10 kHz grid points near sqrt(2) - 1, 2 sqrt(2) - 2 and such, not near a simple
# ratio, each walking all 128 codes within 250 cycles.
LOCK_NS = (12.2421875,   # 612.109 MHz, 31/128
           13.4142,      # 670.71 MHz
           14.3671875,   # 718.359 MHz, 47/128
           15.7322,      # 786.61 MHz
           16.6171875,   # 830.859 MHz, 79/128: the transistor run's channel
           17.3828125,   # 869.141 MHz, 49/128
           18.4142,      # 920.71 MHz
           19.1056,      # 955.28 MHz
           19.8828125)   # 994.141 MHz, 113/128
LOCK_RECORD = 512        # cycles read after settling: every code twice or more
LOCK_SETTLED_S = 10e-12  # the loop bench's SETTLED_PS: record's halves' mean errors


def lock_trim(scans, n, f_ref=50e6, ranges=None):
    """(trim, rng) of a channel as the logic ends its search: full scale 127/128 of T_out.

    scans: {rng: [(trim, full scale s), ...]} measured at the corner. The
    logic starts in range 1 from N = RNG_START_N, else in range 0, and takes
    the other range once, only where it helps (ge_lms, lms_rule.LmsRule):
    range 1's full scale at TRIM_CEILING still too short -> range 0; range
    0's full scale at trim 0 still too long -> range 1. The trim is
    interpolated in the range whose measured full scales bracket the target
    at or below the ceiling. Fails when that range does not, or the first
    range misses on the side that the other range cannot help. ranges: the
    ranges to try, in order, each on its own (no switch rule) if given.
    """
    want = 127 / 128 / (n * f_ref)

    def reach(rng):
        """-1 when range rng is too long at trim 0, +1 too short at the ceiling,
        0 with the trim that reaches want; None without two measured trims."""
        pairs = sorted((int(t), float(s)) for t, s in scans.get(rng, ()) if np.isfinite(s))
        if len(pairs) < 2:
            return None
        trims = np.array([t for t, _ in pairs], float)
        scales = np.array([s for _, s in pairs])
        if np.any(np.diff(scales) <= 0):
            raise ModelError(f"full scale does not rise with trim in range {rng}")
        top = float(np.interp(TRIM_CEILING, trims, scales)) if trims[-1] >= TRIM_CEILING \
            else scales[-1]
        if want < scales[0]:
            return -1, None
        if want > top:
            return 1, None
        return 0, int(round(np.interp(want, scales, trims)))

    if ranges is not None:
        for rng in ranges:
            found = reach(rng)
            if found is not None and found[0] == 0:
                return found[1], rng
        raise ModelError(f"no range of {tuple(ranges)} reaches a full scale of "
                         f"{want * 1e9:.4f} ns (N {n})")
    first = lms_rule.start_range(n)
    found = reach(first)
    if found is None:
        raise ModelError(f"range {first} (N {n}) has fewer than two measured trims")
    if found[0] == 0:
        return found[1], first
    side = "short" if found[0] > 0 else "long"
    if (found[0] > 0) == (first == 1):
        other = reach(1 - first)
        if other is not None and other[0] == 0:
            return other[1], 1 - first
        why = f"range {1 - first} does not reach it either"
    else:
        why = f"range {1 - first} lies further off (no switch)"
    raise ModelError(f"N {n}: range {first} is too {side} for {want * 1e9:.4f} ns and {why} "
                     f"(ge_lms: cal_fail)")


def codes_walked(n, cycles):
    """The DTC codes (a set) that the accumulator gives over `cycles` reference cycles."""
    acc = Accumulator(n)
    return {acc.step()[1] for _ in range(int(cycles))}


def lock_scan(plant, channel_ns, trim_for, settle=SETTLE_CYCLES, record=LOCK_RECORD,
              switch=None):
    """Worst locked phase error over channels, the DTC on its measured curve.

    Each channel runs as the chip runs it: its band, the icp rule, the
    lock-point loop (ofs) and the trim LMS of ge_lms (lms_rule.LmsRule, up to
    TRIM_CEILING, its range switch included) from trim_for(n) -> (trim, rng),
    until the trim has parked (at most `settle` cycles); then `record`
    cycles are read. A channel's figure is the largest |error| (reference
    minus divider at the PFD) over the record, which holds every code that
    the channel walks; the loop bench reads the same statistic over its
    last 32 cycles. Fails unless every channel's trim parked and the mean
    error of the record's second half lies within LOCK_SETTLED_S of its first,
    and when a channel ends in cal_fail (the LMS at a rail in the range it
    ends in, the other range taken or of no help).
    switch: not called. The range switch is the rule's own (range 1 too
    short -> range 0, range 0 too long -> range 1, at SAFE_TRIM, as ge_lms);
    the argument stays so that callers written for the former restart in the
    other range still run.
    """
    rows = []
    for n in channel_ns:
        trim, rng = trim_for(n)
        out = calibrate(plant, n, trim, rng, 0, record=record, settle_max=settle)
        if out["cal_fail"]:
            raise ModelError(f"N {n}: cal_fail, the trim at its rail ({out['trim']}, range "
                             f"{out['rng']}) from trim {trim}, range {rng}")
        errors = out["errors"]
        if errors.size != record or not np.all(np.isfinite(errors)):
            raise ModelError(f"N {n}: {errors.size} finite errors, not {record}")
        half = record // 2
        drift = float(np.mean(errors[half:]) - np.mean(errors[:half]))
        rows.append(dict(n=n, f_out=n * plant.f_ref, band=out["band"], icp=out["icp"],
                         trim0=trim, rng0=rng, trim=out["trim"], rng=out["rng"], ofs=out["ofs"],
                         record_from=out["record_from"],
                         worst_s=float(np.max(np.abs(errors))), mean_s=float(np.mean(errors)),
                         drift_s=drift, codes=len(codes_walked(n, record)),
                         cal_fail=out["cal_fail"], cal_done=out["cal_done"],
                         switched=out["rng"] != rng,
                         parked=parked(out["trims"][:out["record_from"] // DECISIONS])))
    bad = [r["n"] for r in rows if not r["parked"] or abs(r["drift_s"]) > LOCK_SETTLED_S]
    if bad:
        raise ModelError(f"not settled before the lock record at N = {bad}")
    worst = max(rows, key=lambda r: r["worst_s"])
    return dict(lock_error_s=worst["worst_s"], worst=worst, rows=rows)


def spur_channels():
    """N of the spur scan: 2 MHz from integer channels, near 1/3, 1/2, 2/3, and a coarse grid."""
    out = [12.04, 12.33, 12.34, 12.5, 12.66, 12.67, 12.96,
           14.2, 15.6, 16.8, 18.4,
           19.04, 19.33, 19.34, 19.5, 19.66, 19.67, 19.8, 19.96]
    return out
