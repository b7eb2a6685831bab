#!/usr/bin/env python3
# ============================================================================
# dtc.py: ge_dtc range, INL and trim bench
# ============================================================================
"""The dtc bench: range_ns and inl_ps for signoff, and the runs beside them.

    python3 benches/dtc.py                  signoff's run (one corner and sample)
    python3 benches/dtc.py --extras         0.4 V: least full scale, largest trim
                                            step, INL at the 1000 MHz trim
    python3 benches/dtc.py --compare window windowed against full-sequence code
                                            decks at the 600 MHz trim
    python3 benches/dtc.py --compare solver full-sequence code decks at the
                                            decks' solver against --reltol and
                                            --max-step
Outside signoff, --corner and --seed (a mismatch sample) name the run. Every
deck runs at dtc_char.RELTOL and MAX_STEP with ge_bias feeding ib.
"""
import argparse
import resource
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
# Corners whose windowed code decks were shown to hold every code within
# WINDOW_AGREEMENT of the full-sequence deck (python3 benches/dtc.py --compare
# window); every other corner keeps full-sequence decks. None today: at tt the
# trough strobe closes 1.1 ns before the crossing, so the latches' switching
# and the previous code's falling edge reach the decision, and windows from one
# settle state part from the full sequence by up to 18 ps at 0.3 V and 21 ps
# at 0.5 V; at sf_cold the strobe is still open at the crossing, and no window
# can start (doc/failures.md, "dtc bench: windowed code decks part from the
# full sequence").
WINDOWED_CORNERS = ()
WINDOW_AGREEMENT = 1e-12


def log(text):
    print(text, file=sys.stderr, flush=True)


def code_decks(corner, amplitude):
    """True where this corner's INL deck at this amplitude may be windowed.

    Only at a corner in WINDOWED_CORNERS; at its first mismatch sample the
    0.3 V deck stays a full sequence, so that a memory of the previous code
    still shows in the figures.
    """
    if corner.name not in WINDOWED_CORNERS:
        return False
    return not (corner.first_sample and amplitude == 0.3)


def inl_from(corner, amplitude, settings, scales, target, folder, codes=CODES, windowed=False):
    """INL over the codes at the trim interpolated from a full-scale sweep.

    The INL of a best line barely moves with a full scale 1% off its target,
    so the sweep's interpolation stands in for find_trim's fine search.
    """
    trim, rng = dtc_char.interpolate_trim(settings, scales, target)
    delays = dtc_char.measure_codes(corner, amplitude, trim, rng, codes, folder,
                                    windowed=windowed)
    inl, slope, _ = dtc_char.inl_best_line(codes, delays)
    scale = dtc_char.full_scale(codes, delays)
    log(f"{amplitude} V: trim {trim} rng {rng} ({'windowed' if windowed else 'full-sequence'} "
        f"decks) full scale {scale * 1e9:.3f} ns, slope {slope * 1e12:.2f} ps/code, "
        f"INL {inl * 1e12:.2f} ps over {len(codes)} codes")
    if abs(scale - target) > 0.02 * target:
        log(f"{amplitude} V: no trim reaches {target * 1e9:.3f} ns; the INL is that of the "
            f"nearest trim's full scale")
    return inl


# ----------------------------------------------------------------------------
# jobs, two at a time
# ----------------------------------------------------------------------------
COARSE0 = [(t, 0) for t in dtc_char.COARSE]


def high_swing(corner, folder):
    """0.5 V: range at the largest trim, INL at the 600 MHz trim."""
    scales, _ = dtc_char.sweep_full_scale(corner, 0.5, COARSE0, folder, "trims")
    log(f"0.5 V full scales at trims {dtc_char.COARSE}: {np.round(scales * 1e9, 3)} ns")
    out = dict(range_ns=range_figure(COARSE0, scales))
    return with_inl(out, "inl_0v5", corner, 0.5, COARSE0, scales, folder)


def with_inl(out, key, corner, amplitude, settings, scales, folder):
    """out with the 600 MHz INL under key, or without it when no trim gives that full scale."""
    try:
        out[key] = inl_from(corner, amplitude, settings, scales, PERIOD_600, folder,
                            windowed=code_decks(corner, amplitude))
    except (MeasureError, dtc_char.DtcError, ValueError) as error:
        log(f"{amplitude} V: INL not measured: {error}")
    return out


def low_swing(corner, folder):
    """0.3 V: edges at the largest trim, least full scale per range, INL at 600 MHz."""
    settings = COARSE0 + [(0, 1), (TOP, 1)]
    scales, delays = dtc_char.sweep_full_scale(corner, 0.3, settings, folder, "trims")
    log(f"0.3 V full scales at {settings}: {np.round(scales * 1e9, 3)} ns")
    top = settings.index((TOP, 0))
    missing = int(np.sum(~np.isfinite(delays[2 * top:2 * top + 2])))
    out = dict(edges_missing_max_trim_0v3=missing, fs_least_rng0_0v3_ns=scales[0] * 1e9,
               fs_least_rng1_0v3_ns=scales[len(COARSE0)] * 1e9)
    return with_inl(out, "inl_0v3", corner, 0.3, settings, scales, folder)


# ----------------------------------------------------------------------------
# the 0.4 V extras (no row): python3 benches/dtc.py --extras
# ----------------------------------------------------------------------------
STEP_SETTINGS = [(0, 0), (1, 0), (127, 0), (128, 0), (TOP - 1, 0), (TOP, 0)]


def trim_steps(scales):
    """fs_least_trim_ns and trim_step_max_pct from full scales at STEP_SETTINGS.

    The steps are those of trim 0 to 1, 127 to 128 (the carry into trim7)
    and 254 to 255, each in % of the lower trim's full scale.
    """
    scales = np.asarray(scales, dtype=float)
    if scales.shape != (len(STEP_SETTINGS),):
        raise MeasureError(f"one full scale for each of {STEP_SETTINGS}")
    if not np.all(np.isfinite(scales)):
        raise MeasureError("a trim step lost an edge")
    if np.any(scales <= 0):
        raise MeasureError("a full scale is not positive")
    steps = [abs(scales[k + 1] - scales[k]) / scales[k] * 100 for k in (0, 2, 4)]
    return dict(fs_least_trim_ns=scales[0] * 1e9, trim_step_max_pct=max(steps))


def middle_steps(corner, folder):
    """0.4 V: least full scale and the largest trim step (ends and middle)."""
    scales, _ = dtc_char.sweep_full_scale(corner, 0.4, STEP_SETTINGS, folder, "steps", settle=2)
    log(f"0.4 V full scales at {STEP_SETTINGS}: {np.round(scales * 1e9, 4)} ns")
    return trim_steps(scales)


def middle_inl(corner, folder):
    """0.4 V: INL at the 1000 MHz trim over every eighth code and 127 (full sequence)."""
    settings = [(0, 0), (128, 0), (0, 1), (128, 1), (TOP, 1)]
    scales, _ = dtc_char.sweep_full_scale(corner, 0.4, settings, folder, "trims")
    log(f"0.4 V full scales at {settings}: {np.round(scales * 1e9, 4)} ns")
    return dict(inl_1ns=inl_from(corner, 0.4, settings, scales, PERIOD_1000, folder, SPARSE))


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


def run_jobs(jobs, corner):
    """Each job in its own folder, two ngspice runs at a time; their merged results.

    A simulation that fails stops the bench; a figure that the circuit does
    not let the bench measure (a trim sweep that loses its edges) is left out,
    so that its row fails at this sample, and the others are still printed.
    """
    results, unmeasured = {}, []
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job, corner, corner.folder / f"dtc_{name}")
                   for name, job in jobs}
        for name, future in futures.items():
            try:
                results.update(future.result())
            except (MeasureError, dtc_char.DtcError, ValueError) as error:
                unmeasured.append(name)
                log(f"dtc bench: the {name} job measured nothing: {error}")
    return results, unmeasured


def signoff_figures(results):
    """The signoff path's printed figures: (name, value or None), in order."""
    figures = [("range_ns", results.get("range_ns")), ("inl_ps", inl_figure(results))]
    figures += [(name, results.get(name)) for name in
                ("edges_missing_max_trim_0v3", "fs_least_rng0_0v3_ns", "fs_least_rng1_0v3_ns")]
    return figures


def extras_figures(results):
    """The --extras run's printed figures: (name, value or None), in order."""
    inl = results.get("inl_1ns")
    return [("fs_least_trim_ns", results.get("fs_least_trim_ns")),
            ("inl_1ns_ps", None if inl is None else inl * 1e12),
            ("trim_step_max_pct", results.get("trim_step_max_pct"))]


def print_figures(figures):
    """Print 'name = value' for each measured figure; a missing or nan one is logged.

    Returns the number printed."""
    printed = 0
    for name, value in figures:
        if value is None or not np.isfinite(value):
            log(f"dtc bench: {name} not measured")
            continue
        print(f"{name} = {value:.6g}")
        printed += 1
    return printed


# ----------------------------------------------------------------------------
# comparisons: python3 benches/dtc.py --compare window|solver
# ----------------------------------------------------------------------------
def agreement(first, second):
    """Largest and rms difference (s) of two code-delay lists; an error if one lacks a code."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.shape != second.shape or first.ndim != 1 or first.size == 0:
        raise MeasureError("two equal lists of code delays are needed")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise MeasureError("a code has no delay in one of the decks")
    diff = second - first
    return float(np.max(np.abs(diff))), float(np.sqrt(np.mean(diff ** 2))), diff


def compare(corner, kind, amplitude, reltol, max_step):
    """Code delays at the 600 MHz trim from two kinds of deck; prints how far they part."""
    tag = "" if kind == "window" else f"_{reltol:g}_{max_step * 1e12:g}p"
    folder = corner.folder / f"compare_{kind}_{amplitude:g}{tag}"
    settings = COARSE0 if amplitude >= 0.5 else COARSE0 + [(0, 1), (TOP, 1)]
    scales, _ = dtc_char.sweep_full_scale(corner, amplitude, settings, folder / "trims", "trims")
    trim, rng = dtc_char.interpolate_trim(settings, scales, PERIOD_600)
    log(f"{amplitude:g} V at {corner.name}: trim {trim} rng {rng}")
    reference = dict(reltol=dtc_char.RELTOL, max_step=dtc_char.MAX_STEP)
    if kind == "window":
        decks = [("full", dict(reference)), ("window", dict(reference, windowed=True))]
    else:
        decks = [("full", dict(reference)),
                 ("solver", dict(reltol=reltol, max_step=max_step))]
    jobs = [(name, (lambda c, f, kw=kw: dtc_char.measure_codes(
        c, amplitude, trim, rng, CODES, f, **kw))) for name, kw in decks]
    delays = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(job, corner, folder / name) for name, job in jobs}
        for name, future in futures.items():
            delays[name] = future.result()
    (a, _), (b, _) = decks
    largest, rms, diff = agreement(delays[a], delays[b])
    worst = CODES[int(np.argmax(np.abs(diff)))]
    np.savetxt(folder / "agreement.txt", np.column_stack([CODES, delays[a], delays[b]]),
               header=f"code delay_{a}_s delay_{b}_s (trim {trim} rng {rng})")
    print(f"{kind}_largest_ps = {largest * 1e12:.6g}")
    print(f"{kind}_rms_ps = {rms * 1e12:.6g}")
    print(f"{kind}_worst_code = {worst}")
    if kind == "window":
        verdict = "within" if largest <= WINDOW_AGREEMENT else "outside"
        log(f"windows {verdict} {WINDOW_AGREEMENT * 1e12:g} ps of the full sequence at "
            f"{corner.name}: {'may' if verdict == 'within' else 'may not'} join WINDOWED_CORNERS")
    for name in (a, b):
        print(f"inl_{name}_ps = {dtc_char.inl_best_line(CODES, delays[name])[0] * 1e12:.6g}")
        print(f"fs_{name}_ns = {dtc_char.full_scale(CODES, delays[name]) * 1e9:.6g}")


# ----------------------------------------------------------------------------
# entry points
# ----------------------------------------------------------------------------
def arguments(argv=None):
    parser = argparse.ArgumentParser(description="ge_dtc range, INL and trim bench")
    parser.add_argument("--extras", action="store_true",
                        help="the 0.4 V figures that decide no row, in place of signoff's run")
    parser.add_argument("--compare", choices=("window", "solver"), default=None,
                        help="windowed or another solver's code decks against full sequence")
    parser.add_argument("--amplitude", type=float, default=0.3, help="--compare's sine (V)")
    parser.add_argument("--reltol", type=float, default=1e-5, help="--compare solver's reltol")
    parser.add_argument("--max-step", type=float, default=dtc_char.MAX_STEP,
                        help="--compare solver's largest step (s)")
    parser.add_argument("--corner", default=None, help="corner when run outside signoff")
    parser.add_argument("--seed", type=int, default=None,
                        help="mismatch sample when run outside signoff")
    args = parser.parse_args(argv)
    if args.extras and args.compare:
        parser.error("--extras and --compare are separate runs")
    return args


def corner_for(args):
    """signoff's corner and sample, or the one named on the command line."""
    if args.corner is None and args.seed is None:
        return spice.Corner()
    name = args.corner or "tt"
    mode = "extras" if args.extras else (f"compare_{args.compare}" if args.compare else "bench")
    sample = "" if args.seed is None else f"_s{args.seed}"
    folder = spice.ROOT / "build" / "bench" / f"dtc_{name}{sample}_{mode}"
    return spice.Corner(folder=folder, corner=name, seed=args.seed)


def main(argv=None):
    args = arguments(argv)
    start = time.time()
    corner = corner_for(args)
    log(f"dtc bench at {corner.name}, vdd {corner.vdd}, seed {corner.seed}, "
        f"reltol {dtc_char.RELTOL:g}, step {dtc_char.MAX_STEP * 1e12:g} ps at most")
    if args.compare:
        compare(corner, args.compare, args.amplitude, args.reltol, args.max_step)
        printed = 1
    elif args.extras:
        results, unmeasured = run_jobs([("steps", middle_steps), ("middle", middle_inl)], corner)
        printed = print_figures(extras_figures(results))
    else:
        results, unmeasured = run_jobs([("low", low_swing), ("high", high_swing)], corner)
        printed = print_figures(signoff_figures(results))
    if not printed:
        raise MeasureError(f"no figure measured (jobs {', '.join(unmeasured)})")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"dtc bench took {(time.time() - start) / 60:.2f} wall minutes, "
        f"{(used.ru_utime + used.ru_stime) / 60:.2f} CPU-minutes in ngspice")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, dtc_char.DtcError, ValueError) as error:
        log(f"dtc bench failed: {error}")
        sys.exit(1)
