# ============================================================================
# osc.py: ring tuning curves of every band, range and overlap
# ============================================================================
"""ge_vco + ge_obuf loaded as in the loop; every band at the ends of vctrl, 0.45 and
1.25 V (the pump's range). Prints the range, the least band overlap, the
spread of K_vco and the power near 990 MHz. Set OSC_PLOT=path.png to draw
the tuning curves as well.

Each vctrl runs its bands in three transients, GROUPS, fastest first
(vco_char.chain): the band bits step through their kit buffers inside one
run at a fixed vctrl (no vctrl step, so the header mirror never resettles),
and each band's frequency is read by least squares on clk_out's rising edges
over CHAIN_PERIODS (3) whole periods, after 2 edges that follow the band
switch (a run's first band: after CHAIN_START_NS, 8 ns of start-up). The
first group at 1.25 V takes 9 ps (50 steps a cycle up to 2.2 GHz; band 0
reaches 1.95 GHz at ff_cold); every other run 50 steps a cycle at a band
measured before that bounds its bands (plan); a band found faster makes the
run repeat at a finer step. The main
thread starts a run only once its bound is measured (schedule), so that no
worker waits on another: any number of workers (--workers) ends.
Outside signoff, --corner runs at a named corner without mismatch.

At tt and ss_hot it prints channels_lost (project row band_hold) as well:
every channel from 600 to 1000 MHz in 5 MHz steps, the band picked by
ge_band's rule at -40 C and at 125 C, held at the other temperature when the
channel lies inside that band's span over 0.45 to 1.25 V there
(ge.osc_measure: the corner's process, supply and models, the header's
.temp changed in decks of their own; band chains at the search's vctrl, 0.85
V, over every band, and at 0.45 and 1.25 V over the bands some channel
picks; the corner's own temperature reuses this bench's ends).

Accuracy of each frequency (trap, ngspice's default reltol 1e-3, 50 to 115
steps a cycle): against 5 or 10 ps runs (tt, 0.45 V) 50 steps a cycle read
0.13% low (band 3 at 28 ps) and 0.12% (band 15 at 60 ps), 100 a cycle
0.03%; after a switch the first period reads up to 2% low, the second up to
0.2%, later ones scatter by +-0.15% period to period (tt and ss_hot), so the
3-period window adds +-0.1%; a run's first band reads up to 0.1% low after
8 ns (the buffer's duty loop still moving clk_out's edges). Each frequency:
-0.25 to +0.1% of a settled, finely stepped run. fmin and fmax alike; the
overlap within 1 point and K_vco within 1%, as both take differences; the
powers, averaged over the same 3 periods, within 1% of the former 12 ns window.
The former bench (one run a band, vctrl stepped from 0.45 to 1.25 V inside
it, 5 ns to settle, windows of 24 and 12 ns at 11 to 20 ps) read its 1.25 V
points up to 0.4% low at ss_hot (0.2% at tt): the header mirror's gate
(tau about 2 ns) was still settling in the window.
"""
import os
import sys
import argparse
import resource
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np  # noqa: E402

from ge import osc_measure, vco_char  # noqa: E402
from ge.spice import CORNERS, Corner, SimError  # noqa: E402

VCTRL = [vco_char.VCTRL_LOW, vco_char.VCTRL_HIGH]
WORKERS = 2  # the machine's cores are shared: two ngspice runs at once at most
FIRST_STEP_PS = 9.0  # the fastest group at 1.25 V: 50 a cycle up to 2.2 GHz (ff_cold 1.95)
# bands of a transient; 3 and 8 balance the runs' start-up (8 ns and about
# 10 s of set-up each) against steps too fine for a group's slow end
GROUPS = ((0, 1, 2), (3, 4, 5, 6, 7), (8, 9, 10, 11, 12, 13, 14, 15))
BAND_HOLD_CORNERS = ("tt", "ss_hot")   # the corners of project row band_hold


def bound(group, vctrl, done):
    """The measured frequency that bounds every band of a group at vctrl, or None.

    done: {(band, vctrl): frequency}. A band runs slower than the band before
    it and slower at a lower vctrl, so a later group takes the previous
    group's last band at the same vctrl, and the first group at a lower
    vctrl its own first band at the highest vctrl.
    """
    k = GROUPS.index(tuple(group))
    if k > 0:
        return done.get((GROUPS[k - 1][-1], vctrl))
    if vctrl < max(VCTRL):
        return done.get((group[0], max(VCTRL)))
    return None


def plan(group, vctrl, done):
    """Time step (ps) of a group at vctrl: 50 a cycle at its bound, else FIRST_STEP_PS."""
    f = bound(group, vctrl, done)
    if f is None:
        if GROUPS.index(tuple(group)) > 0 or vctrl < max(VCTRL):
            raise ValueError(f"bands {group} at {vctrl} V: the band that bounds them is not measured")
        return FIRST_STEP_PS
    return vco_char.chain_step(f)


def ready(group, vctrl, done):
    """True when a group's run at vctrl can start: its bound is measured, or
    it is the first group at the top vctrl (which has none)."""
    if group == GROUPS[0] and vctrl == max(VCTRL):
        return True
    return bound(group, vctrl, done) is not None


def schedule(job, workers=WORKERS, report=None):
    """{(band, vctrl): row} from job(group, vctrl, step) -> rows, one a band.

    The main thread hands a worker only a run whose bound is measured (ready),
    so no worker ever waits for another: with one worker the runs follow one
    another (the top group first, then the rest of each vctrl in order), with
    two the top group runs alone, then the two vctrl side by side. A run's
    error is raised here once the runs under way have ended.
    """
    if workers < 1:
        raise ValueError(f"workers must be 1 or more, not {workers}")
    # the top vctrl first: its first group bounds the low vctrl's
    todo = [(group, v) for v in sorted(VCTRL, reverse=True) for group in GROUPS]
    done, rows, running = {}, {}, {}
    with ThreadPoolExecutor(workers) as pool:
        while todo or running:
            for group, vctrl in [t for t in todo if ready(*t, done)]:
                if len(running) == workers:
                    break
                step = plan(group, vctrl, done)
                running[pool.submit(job, group, vctrl, step)] = (group, vctrl, step)
                todo.remove((group, vctrl))
            if not running:
                raise ValueError(f"no run can start: {todo} wait for bands never run")
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for fut in finished:
                group, vctrl, step = running.pop(fut)
                got = fut.result()
                if len(got) != len(group):
                    raise ValueError(f"bands {group} at {vctrl} V: {len(got)} rows")
                for band, row in zip(group, got):
                    rows[band, vctrl] = row
                    done[band, vctrl] = row["freq"]
                if report:
                    report(group, vctrl, step, got)
    return rows


def characterise(corner, workers=WORKERS):
    """{band: rows at VCTRL} for every band (schedule runs vco_char.chain)."""
    def job(group, vctrl, step):
        return vco_char.chain(corner, group, vctrl, corner.folder, step)

    def report(group, vctrl, step, got):
        print(f"vctrl {vctrl:.2f} V, step {step:g} ps: " + " ".join(
            f"{b}: {r['freq'] / 1e6:.1f}" for b, r in zip(group, got)) + " MHz",
            file=sys.stderr, flush=True)

    rows = schedule(job, workers, report)
    table = {}
    for band in range(vco_char.BANDS):
        table[band] = [rows[band, v] for v in VCTRL]
        print(f"band {band:2d}: " + " ".join(f"{r['freq'] / 1e6:7.1f}" for r in table[band])
              + " MHz", file=sys.stderr, flush=True)
    return table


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


def band_hold(corner, table, workers=WORKERS):
    """channels_lost at the corner (ge.osc_measure), this bench's ends reused
    at the corner's own temperature."""
    known = {b: dict(zip(VCTRL, (r["freq"] for r in rows))) for b, rows in table.items()}

    def say(text):
        print(f"band hold: {text} MHz", file=sys.stderr, flush=True)

    curves = osc_measure.measure(corner, workers, known=known, progress=say)
    lost, rows = osc_measure.hold(curves)
    for f, t_pick, t_hold, band, why in rows:
        print(f"band hold: {f / 1e6:.0f} MHz, band {band} picked at {t_pick:g} C, "
              f"held at {t_hold:g} C: {why}", file=sys.stderr, flush=True)
    room, f, t_pick, t_hold, band = osc_measure.least_margin(curves)
    print(f"band hold: least room {100 * room:.2f} % of the channel, {f / 1e6:.0f} MHz on band "
          f"{band} picked at {t_pick:g} C, held at {t_hold:g} C", file=sys.stderr, flush=True)
    for temp in sorted(curves):
        print(f"band hold at {temp:g} C (0.45/0.85/1.25 V): " + " ".join(
            f"{b}:" + "/".join(f"{c[v] / 1e6:.0f}" if v in c else "-"
                               for v in (osc_measure.LOW, osc_measure.VPRE, osc_measure.HIGH))
            for b, c in sorted(curves[temp].items())) + " MHz", file=sys.stderr, flush=True)
    return len(lost)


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
            "transistor-level ngspice runs of ge_vco + ge_obuf, bands stepped at each vctrl")
    fig.savefig(path, metadata={"Comment": note})


def main(argv=None):
    ap = argparse.ArgumentParser(
        description="Tuning curves of every band of ge_vco + ge_obuf: range, overlap, K_vco, power.")
    ap.add_argument("--corner", choices=sorted(CORNERS),
                    help="run at this corner outside signoff (no mismatch); "
                         "default: signoff's corner, else tt")
    ap.add_argument("--workers", type=int, default=WORKERS,
                    help=f"ngspice runs at once (default {WORKERS})")
    args = ap.parse_args(argv)
    start = time.time()
    corner = Corner(corner=args.corner)
    print(f"corner {corner.name}, vdd {corner.vdd}, temp {corner.temp}, seed {corner.seed}, "
          f"folder {corner.folder}", file=sys.stderr, flush=True)
    try:
        table = characterise(corner, args.workers)
        values = figures(table)
        if corner.name in BAND_HOLD_CORNERS:
            ru = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu, wall = ru.ru_utime + ru.ru_stime, time.time()
            values["channels_lost"] = band_hold(corner, table, args.workers)
            ru = resource.getrusage(resource.RUSAGE_CHILDREN)
            print(f"band hold: {time.time() - wall:.1f} s wall, "
                  f"{ru.ru_utime + ru.ru_stime - cpu:.1f} s CPU of the ngspice runs",
                  file=sys.stderr, flush=True)
    except (SimError, ValueError) as exc:
        print(f"osc: {exc}", file=sys.stderr)
        return 1
    if os.environ.get("OSC_PLOT"):
        plot(table, corner, os.environ["OSC_PLOT"])
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"total {time.time() - start:.1f} s wall, {ru.ru_utime + ru.ru_stime:.1f} s CPU "
          "of the ngspice runs", file=sys.stderr, flush=True)
    for key, value in values.items():
        print(f"{key} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
