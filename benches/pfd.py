# ============================================================================
# pfd.py: frequency detection of the PFD and pump
# ============================================================================
"""PFD frequency-detection bench (figures pfd.*).

A tri-state PFD holds each flop's state until the reset, so its mean output
has the sign of the frequency error at any phase. This bench checks that of
ge_pfd and ge_cp on the spe bench's copy (ge_bias feeding the pump and ge_vco's
control path, ge_lpf on vctrl, preset at 0.85 V, icp code 2, ofs 0), with div
driven as in ge_pll: ge_div's own output driver (ge_div_driver), the logic's
clk_div buffer and 100 um of wire on it, and div high for 2.0 ns, two output
periods at 1000 MHz (the shortest pulse that ge_div gives over the output
range). ref comes through the copy's kit inverter, high for half the period
as the slicer's output is.

Two decks a corner, without mismatch (a flop's holding its state is a matter
of its structure, not of a draw):
- sweep: one reference cycle at each offset div - ref of -1, -2.5, -3, -4,
  -5, -6, -8 and -10 ns (the divider ahead), then +1, +2.5, +5 and +8 ns
  (behind); each cycle's charge is read between the midpoints that part its
  edges from its neighbours' (spe_measure.filter_charges);
- run: 30 reference cycles with the divider 2 % fast, starting with the
  edges together (the divider 11.4 ns ahead at the last); the charge of the
  whole run is read.
Each charge is set against the ideal tri-state PFD fed the same edges
(spe_measure.tristate_times, from the edges read at ref0 and div0) times the
pump's current (the icp table scaled by the pump's own ib): the ratio is 1
for a PFD and pump that pump as a tri-state PFD does, negative for one that
pumps the wrong way. A sweep point is wrong when its ratio is not positive
(the sign of the frequency error); the run is wrong when its ratio leaves
1 +- 0.25 (spe_measure.SLOPE_TOLERANCE), which a wrong sign, swapped up and
dn, or half or twice the charge all do. Sweep points are judged by their sign
alone because the pump carries a memory of the pulses before them: after the
eight down pulses its dummy node (A2's output) sat 19 mV under vctrl (tt),
and the first up pulses deliver 0.11 to 0.22 of I x t at +1 ns, long ones up
to 1.91 at +8 ns (ff_cold), where alone +1 to +8 ns read 1.00 to 1.20 at tt;
the runs of 30 cycles read 0.96 to 0.98 (the mended ge_pfd at the five
corners; signoff/pending, pump_long_pulses).

Figures: wrong_points (wrong sweep points and runs, the row pfd_frequency),
sweep_ratio_min and sweep_ratio_max (the extreme ratios of the sweep),
run_ratio, and sweep_points and run_points (how many of each were judged).

Accuracy: the spe bench's transient settings (reltol 1e-4, trtol 2, 1 ns
steps at most; its charge decks' zeros within 0.9 ps of reltol 1e-5); the
charges judged here are 13 to 130 fC a cycle and 1 to 3 pC a run, and a
point fails at 25 % of its charge.
"""
import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import spe  # noqa: E402
from ge import spice  # noqa: E402
from ge.measure import MeasureError, crossings  # noqa: E402
from ge.spe_measure import (ICP_UNITS, charge_ratios, filter_charges, icp_current,  # noqa: E402
                            tristate_times, wrong_points, wrong_signs)

T_REF = spe.T_REF
CODE = 2                      # the icp rule's code at tt (13 units)
VCTRL = spe.VC_MID
REF_HIGH = T_REF / 2          # the slicer's output, high for half the period
DIV_HIGH = 2.0e-9             # ge_div's pulse: two output periods at 1000 MHz
T_FIRST = 14e-9               # the first reference edge: room for the divider 10 ns ahead
SWEEP_NS = (-1, -2.5, -3, -4, -5, -6, -8, -10, 1, 2.5, 5, 8)
RUN_CYCLES = 30
RUN_ERROR = 0.02              # the divider 2 % fast
PROBES = ["v(vc0)", "v(xf0.x)", "v(ref0)", "v(div0)", "v(up0)", "v(dn0)", spe.IB_PROBE]


def log(*args):
    print(*args, file=sys.stderr, flush=True)


def ref_times(n):
    return [T_FIRST + k * T_REF for k in range(n)]


def sweep_edges():
    """Reference and divider edge times (s) of the sweep, at the sources."""
    refs = ref_times(len(SWEEP_NS))
    return refs, [r + d * 1e-9 for r, d in zip(refs, SWEEP_NS)]


def run_edges(error):
    """Edges of a run with the divider `error` fast (a share; negative: slow),
    the first divider edge on the first reference edge."""
    refs = ref_times(RUN_CYCLES)
    period = T_REF / (1 + error)
    return refs, [T_FIRST + k * period for k in range(RUN_CYCLES)]


def boundaries(refs, divs, before=2e-9, after=4e-9):
    """Window edges (s) around each cycle's pair of edges: midway between one
    cycle's later edge and the next cycle's earlier one; the first `before`
    the first edge, the last `after` the last."""
    early = [min(r, d) for r, d in zip(refs, divs)]
    late = [max(r, d) for r, d in zip(refs, divs)]
    if any(b - a < 4e-9 for a, b in zip(late, early[1:])):
        raise MeasureError("a cycle's edges come within 4 ns of the next cycle's")
    mids = [0.5 * (a + b) for a, b in zip(late, early[1:])]
    return [early[0] - before] + mids + [late[-1] + after]


def sources(corner, refs, divs):
    """PWL sources into the copy's ref inverter and ge_div_driver (both invert)."""
    vdd = corner.vdd
    return [spe.pwl_edges("r", "rsrc", refs, [0.0] * len(refs), vdd, [REF_HIGH] * len(refs)),
            spe.pwl_edges("d", "dsrc", divs, [0.0] * len(divs), vdd, [DIV_HIGH] * len(divs))]


def freq_deck(corner, name, refs, divs):
    """One copy on its own ge_bias, div from ge_div's driver, the given edges."""
    body = [f"VDD vdd 0 {corner.vdd}", spe.statics(corner.vdd), spe.bias_block(0),
            *sources(corner, refs, divs),
            spe.copy(0, CODE, 0, VCTRL, f"ib0_{spe.CP_OUT}", "dsrc", div_driver="ge_div")]
    body += [spe.diode_load(f"ib0_{k}") for k in range(spe.PER_BIAS)
             if k not in (spe.CP_OUT, spe.VCO_OUT)]
    body.append(spe.vco_load(0, f"ib0_{spe.VCO_OUT}", "ctrl", corner.vdd))
    # the windows are read from the edges at the PFD, up to a few 100 ps after the sources'
    tstop = boundaries(refs, divs)[-1] + 1e-9
    return spe.make_deck(corner, name, "\n".join(body), tstop, PROBES, spe.CHARGE_OPTIONS)


def pfd_edges(w, vdd, count):
    """Rising edges of ref0 and div0 at half the supply; `count` of each, or fail."""
    refs = crossings(w["time"], w["v(ref0)"], vdd / 2, "rise")
    divs = crossings(w["time"], w["v(div0)"], vdd / 2, "rise")
    if len(refs) != count or len(divs) != count:
        raise MeasureError(f"{len(refs)} ref and {len(divs)} div edges at the PFD, not {count}")
    return refs, divs


def judge(corner, name, refs, divs, caps, load, whole):
    """Run one deck; charges and their ideal net up times, each window or the whole run."""
    w = spe.run_deck(corner, *freq_deck(corner, name, refs, divs))
    ib = spe.check_start(name, w, corner.vdd)
    at_refs, at_divs = pfd_edges(w, corner.vdd, len(refs))
    # the windows from the edges at the PFD (the drivers' delays included)
    bounds = boundaries(at_refs, at_divs)
    if whole:
        bounds = [bounds[0], bounds[-1]]
    c1, c2 = caps
    q = filter_charges(w["time"], w["v(vc0)"], w["v(xf0.x)"], bounds, c2 + load, c1)
    ideal = tristate_times(at_refs, at_divs, list(zip(bounds, bounds[1:])))
    current = icp_current(CODE, ib)
    ratios = charge_ratios(q, ideal, current)
    log(f"  {name}: pump {current * 1e6:.2f} uA (ib {ib * 1e6:.3f} uA), vctrl "
        f"{w['v(vc0)'][0]:.3f} to {w['v(vc0)'][-1]:.3f} V")
    for x, charge, r in zip(ideal, q, ratios):
        log(f"    ideal net up {x * 1e9:+7.3f} ns: charge {charge * 1e15:+9.2f} fC, ratio {r:+.3f}")
    return ratios


def parse_args(argv=None):
    ap = argparse.ArgumentParser(description="Frequency detection of ge_pfd and ge_cp.")
    ap.add_argument("--corner", choices=sorted(spice.CORNERS),
                    help="run at this corner outside signoff (default: signoff's corner, else tt)")
    ap.add_argument("--folder", help="run folder outside signoff (default build/bench/pfd_CORNER)")
    return ap.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    start = time.time()
    inside = bool(os.environ.get("SIGNOFF_HEADER"))
    corner = (spice.Corner() if inside and args.corner is None
              else spice.Corner(folder=args.folder, corner=args.corner or "tt"))
    if corner.seed:
        raise MeasureError("the pfd bench runs without mismatch (its row has no samples)")
    spe.require_vco(corner)
    log(f"corner {corner.name}, vdd {corner.vdd}, temp {corner.temp}, folder {corner.folder}, "
        f"icp {ICP_UNITS[CODE]} units, vctrl {VCTRL} V")
    _, _, caps = spe.bias_run(corner)
    load = spe.load_run(corner, [VCTRL])[(0, VCTRL)]
    log(f"  C1 {caps[0] * 1e12:.3f} pF, C2 {caps[1] * 1e12:.3f} pF, load on vctrl {load * 1e15:.0f} fF")
    sweep = judge(corner, "sweep", *sweep_edges(), caps, load, whole=False)
    runs = judge(corner, "run", *run_edges(RUN_ERROR), caps, load, whole=True)
    figures = {"wrong_points": wrong_signs(sweep) + wrong_points(runs),
               "sweep_ratio_min": float(sweep.min()), "sweep_ratio_max": float(sweep.max()),
               "run_ratio": float(runs[0]), "sweep_points": len(sweep), "run_points": len(runs)}
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"total {time.time() - start:.1f} s wall, {ru.ru_utime + ru.ru_stime:.1f} s CPU of the ngspice runs")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, OSError, ValueError) as exc:
        log(f"pfd: {exc}")
        sys.exit(1)
