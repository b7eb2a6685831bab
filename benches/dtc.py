#!/usr/bin/env python3
# ============================================================================
# dtc.py: ge_dtc range, INL and trim bench
# ============================================================================
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ge import spice  # noqa: E402
from ge import dtc_char  # noqa: E402
from ge.measure import MeasureError  # noqa: E402

PERIOD_600 = 1 / 600e6
PERIOD_1000 = 1 / 1000e6
CODES = dtc_char.accumulator_order()
# the 1 ns INL: every eighth code and 127, in accumulator order
SPARSE = [c for c in CODES if c % 8 == 0 or c == 127]
TOP = dtc_char.TRIMS - 1


def log(text):
    print(text, file=sys.stderr, flush=True)


def inl_from(corner, amplitude, settings, scales, info, target, folder, codes=CODES):
    """INL over the codes at the trim interpolated from a full-scale sweep.

    The INL of a best line barely moves with a full scale 1% off its target,
    so the sweep's interpolation stands in for find_trim's fine search. The
    long run feeds ib from a DC source at the current ge_bias gave in the
    sweep (info["ib"]): ge_bias costs 40% of the run's time, and INL at a
    trimmed full scale depends on the tail current only through that trim.
    """
    trim, rng = dtc_char.interpolate_trim(settings, scales, target)
    if "ib" not in info:
        raise MeasureError("the sweep gave no ib current")
    delays = dtc_char.measure_codes(corner, amplitude, trim, rng, codes, folder, info["ib"])
    inl, slope, _ = dtc_char.inl_best_line(codes, delays)
    scale = dtc_char.full_scale(codes, delays)
    log(f"{amplitude} V: ib {info['ib'] * 1e6:.3f} uA, trim {trim} rng {rng} "
        f"full scale {scale * 1e9:.3f} ns, slope {slope * 1e12:.2f} ps/code, "
        f"INL {inl * 1e12:.2f} ps over {len(codes)} codes")
    return inl


# ----------------------------------------------------------------------------
# jobs, two at a time
# ----------------------------------------------------------------------------
COARSE0 = [(t, 0) for t in dtc_char.COARSE]
# ge_bias's output current at this corner, from the first sweep to end
BIAS = {}


def bias_current():
    """ib (A) that ge_bias gave in the 0.3 or 0.5 V sweep, for the 0.4 V runs."""
    if "ib" not in BIAS:
        raise MeasureError("no sweep has measured ge_bias's current")
    return BIAS["ib"]


def high_swing(corner, folder):
    """0.5 V: range at the largest trim, INL at the 600 MHz trim."""
    info = {}
    scales, _ = dtc_char.sweep_full_scale(corner, 0.5, COARSE0, folder, "trims", info=info)
    BIAS.update(info)
    log(f"0.5 V full scales at trims {dtc_char.COARSE}: {np.round(scales * 1e9, 3)} ns")
    out = dict(range_ns=range_figure(COARSE0, scales))
    return with_inl(out, "inl_0v5", corner, 0.5, COARSE0, scales, info, folder)


def with_inl(out, key, corner, amplitude, settings, scales, info, folder):
    """out with the 600 MHz INL under key, or without it when no trim gives that full scale."""
    try:
        out[key] = inl_from(corner, amplitude, settings, scales, info, PERIOD_600, folder)
    except (MeasureError, dtc_char.DtcError, ValueError) as error:
        log(f"{amplitude} V: INL not measured: {error}")
    return out


def low_swing(corner, folder):
    """0.3 V: edges at the largest trim, least full scale per range, INL at 600 MHz."""
    settings = COARSE0 + [(0, 1), (TOP, 1)]
    info = {}
    scales, delays = dtc_char.sweep_full_scale(corner, 0.3, settings, folder, "trims", info=info)
    BIAS.update(info)
    log(f"0.3 V full scales at {settings}: {np.round(scales * 1e9, 3)} ns")
    top = settings.index((TOP, 0))
    missing = int(np.sum(~np.isfinite(delays[2 * top:2 * top + 2])))
    out = dict(edges_missing_max_trim_0v3=missing, fs_least_rng0_0v3_ns=scales[0] * 1e9,
               fs_least_rng1_0v3_ns=scales[len(COARSE0)] * 1e9)
    return with_inl(out, "inl_0v3", corner, 0.3, settings, scales, info, folder)


def middle_steps(corner, folder):
    """0.4 V: least full scale and the largest trim step (ends and middle).

    This and middle_inl run after a long job, with ib from a DC source at
    ge_bias's measured current.
    """
    settings = [(0, 0), (1, 0), (127, 0), (128, 0), (TOP - 1, 0), (TOP, 0)]
    scales, _ = dtc_char.sweep_full_scale(corner, 0.4, settings, folder, "steps", settle=2,
                                          ib=bias_current())
    log(f"0.4 V full scales at {settings}: {np.round(scales * 1e9, 4)} ns")
    if not np.all(np.isfinite(scales)):
        raise MeasureError("a trim step lost an edge")
    steps = [abs(scales[k + 1] - scales[k]) / scales[k] * 100 for k in (0, 2, 4)]
    return dict(fs_least_trim_ns=scales[0] * 1e9, trim_step_max_pct=max(steps))


def middle_inl(corner, folder):
    """0.4 V: INL at the 1000 MHz trim over every eighth code and 127."""
    settings = [(0, 0), (128, 0), (0, 1), (128, 1), (TOP, 1)]
    info = dict(ib=bias_current())
    scales, _ = dtc_char.sweep_full_scale(corner, 0.4, settings, folder, "trims", ib=info["ib"])
    log(f"0.4 V full scales at {settings}: {np.round(scales * 1e9, 4)} ns")
    return dict(inl_1ns=inl_from(corner, 0.4, settings, scales, info, PERIOD_1000, folder,
                                 SPARSE))


# ----------------------------------------------------------------------------
# the rows' figures
# ----------------------------------------------------------------------------
def range_figure(settings, scales):
    """range_ns: full scale (ns) at the largest trim of the low range."""
    if len(settings) != len(scales):
        raise MeasureError("one full scale for each setting")
    top = max(trim for trim, rng in settings if rng == 0)
    return float(scales[settings.index((top, 0))]) * 1e9


def inl_figure(results):
    """inl_ps: the worse INL (ps) of the 0.5 and 0.3 V runs; None unless both ran."""
    if "inl_0v5" not in results or "inl_0v3" not in results:
        return None
    return max(results["inl_0v5"], results["inl_0v3"]) * 1e12


def main():
    start = time.time()
    corner = spice.Corner()
    log(f"dtc bench at {corner.name}, vdd {corner.vdd}, seed {corner.seed}")
    # the two long jobs first; each short one follows whichever ends first
    jobs = [("low", low_swing), ("high", high_swing), ("steps", middle_steps),
            ("middle", middle_inl)]
    # The 0.4 V figures belong to no row: the first mismatch sample of a corner
    # (seed 1) and runs without a seed print them, later samples save the time.
    extras = corner.first_sample
    if not extras:
        jobs = jobs[:2]
    results, unmeasured = {}, []
    # Two ngspice runs at a time, each in its own folder. A simulation that
    # fails stops the bench; a figure that the circuit does not let the bench
    # measure (a trim sweep that loses its edges) is left unprinted, so that
    # its row fails at this sample, and the others are still printed.
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job, corner, corner.folder / f"dtc_{name}")
                   for name, job in jobs}
        for name, future in futures.items():
            try:
                results.update(future.result())
            except (MeasureError, dtc_char.DtcError, ValueError) as error:
                unmeasured.append(name)
                log(f"dtc bench: the {name} job measured nothing: {error}")
    figures = [("range_ns", results.get("range_ns"))]
    if inl_figure(results) is not None:
        figures.append(("inl_ps", inl_figure(results)))
    figures += [(name, results.get(name)) for name in
                ("edges_missing_max_trim_0v3", "fs_least_rng0_0v3_ns", "fs_least_rng1_0v3_ns")]
    if extras:
        figures += [
            ("fs_least_trim_ns", results.get("fs_least_trim_ns")),
            ("inl_1ns_ps", None if "inl_1ns" not in results else results["inl_1ns"] * 1e12),
            ("trim_step_max_pct", results.get("trim_step_max_pct")),
        ]
    # a full scale whose edge went missing reads nan: not measured
    figures = [(name, value if value is None or np.isfinite(value) else None)
               for name, value in figures]
    for name, value in figures:
        if value is None:
            log(f"dtc bench: {name} not measured")
        else:
            print(f"{name} = {value:.6g}")
    if not any(value is not None for _, value in figures):
        raise MeasureError(f"no figure measured (jobs {', '.join(unmeasured)})")
    log(f"dtc bench took {time.time() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, dtc_char.DtcError, ValueError) as error:
        log(f"dtc bench failed: {error}")
        sys.exit(1)
