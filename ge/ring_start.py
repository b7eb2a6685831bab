# ============================================================================
# ring_start.py: the ring's frequency settling after ge_bias starts
# ============================================================================
"""How long the ring's current takes to settle after ge_bias starts.

ge_vco's fixed header takes its gate (pfg) through a 500 kOhm filter from
its diode (pf), so the ring's current follows ge_bias's start-up with the
filter's time constant. The band search counts the ring: it must not start
before the ring runs within its counting resolution of its settled
frequency.

The band search's finest count is the K_vco count: 2^8 reference cycles at
modulus 16, one count = f_ref / 16 = 3.125 MHz of output. The tolerance is
one such count against the top channel, 3.125 / 1000 = 0.31 %.

A transient from pd's edge to the end of the settling (about 60 us) takes
about 17 hours of one core at a 20 ps step (1000 s a microsecond of the
osc bench's ring deck), so the settling is bounded from short runs of that
deck (vco_char.ring_body: ge_bias, ge_vco, ge_obuf and the loop's loads, at
the band search's first band and vctrl held at its vpre, 0.85 V):
  filter (.op, .ac): the operating points with pd high and low give the
      gate's step dv0 = pfg(pd high) - pfg(pd low), the header's gm/Id and
      its share of the ring current; a 0 A probe current (1 A ac) into pfg
      gives the resistance r0 that charges the gate (XRF plus pf's own);
  gate (transient, pd low, ring running): a 0.5 uA step into pfg, against
      the same run without it, gives the gate's capacitance c_gate with the
      ring oscillating (its Miller part at the ring's mean vring);
  start (transient, pd falling through its kit buffer, 1.1 us): ge_bias's
      start and the ring's first deficit, and the ratio of the ring's
      frequency and current deficits (dlnf/dlnI) against the settled run;
  settled (transient, pd low, 300 ns): the settled frequency.
The gate's deficit falls at least as fast as exp(-t / tau), tau = r0 c_gate,
since the header's gate has less capacitance while it is off; the header's
current deficit is at most gm/Id times the gate's (square law and
exponential alike), and the ring's frequency deficit at most its share of
that (dlnf/dlnI under 1, read in the start run). So the ring is within the
tolerance from
    t_settle = tau ln(share gm/Id dv0 / tolerance)
after pd falls.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from ge import measure, vco_char
from ge.spice import Corner, SimError, deck, read_raw, run

F_REF = 50e6
KVCO_COUNT_HZ = F_REF / 16           # one count of the 2^8-cycle K_vco window
TOLERANCE = KVCO_COUNT_HZ / 1000e6   # against the top channel: 0.3125 %
BAND = 8                             # the band search's first trial (SAR from 1000)
VPRE = 0.85                          # the band search's hold voltage (psel 1)
PD_FALL_NS = 100.0
STOP_US = 1.1
SETTLED_NS = 300.0
PROBE_A = 0.5e-6                     # gate probe step: about 6 mV in 150 ns
PROBE_AT_NS = 150.0
STEP_PS = 20.0                       # 50 points a cycle at 1 GHz

PD_LINE = "Vpwd0 pwds0 0 0"          # ge_bias's pd source in vco_char.bias


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
HEADER = "@m.xvco.xctrl.xmpf1.msky130_fd_pr__pfet_01v8_lvt"
TUNING = "@m.xvco.xctrl.xmt1.msky130_fd_pr__pfet_01v8_lvt"
PFG = "xvco.xctrl.pfg"


def _ring(corner, pd_high=False, seed_kick=True):
    body = vco_char.ring_body(corner, BAND, f"{VPRE:.4f}", "* band bits through kit buffers",
                              seed_kick)
    if body.count(PD_LINE) != 1:
        raise SimError(f"the ring deck has not one '{PD_LINE}' line for ge_bias's pd")
    if pd_high:
        body[body.index(PD_LINE)] = "Vpwd0 pwds0 0 {vdd}"
    return body


def filter_deck(corner):
    """Operating points with pd high and low, and the gate's impedance (.ac)."""
    body = _ring(corner, seed_kick=False)
    body += [
        "* probe: 0 A at DC, 1 A ac into the header's gate",
        f"Iprobe 0 {PFG} dc 0 ac 1",
        ".control",
        "op",
        f"let gm = {HEADER}[gm]",
        f"let id = {HEADER}[id]",
        f"let it = {TUNING}[id]",
        "print gm id it",
        f"let pfg_on = v({PFG})",
        "print pfg_on",
        f"alter Vpwd0 dc = {corner.vdd:g}",
        "op",
        f"let pfg_off = v({PFG})",
        "print pfg_off",
        "alter Vpwd0 dc = 0",
        "ac dec 40 10 100meg",
        f"meas ac z0 find vm({PFG}) at=10",
        "let zc = z0/sqrt(2)",
        f"meas ac f3db when vm({PFG})=zc fall=1",
        ".endc",
    ]
    return deck("ring gate filter", corner, "\n".join(body))


def start_deck(corner, stop_s, pd_fall_s=None, step_ps=STEP_PS, raw="start.raw", probe=False):
    """The ring deck with ge_bias's pd falling at pd_fall_s (None: low throughout);
    probe: PROBE_A into the header's gate from PROBE_AT_NS."""
    body = _ring(corner)
    if probe:
        at = PROBE_AT_NS * 1e-9
        body += ["* probe: a current step into the header's gate",
                 f"Iprobe 0 {PFG} PWL(0 0 {at:.6e} 0 {at + 100e-12:.6e} {PROBE_A:.4e})"]
    if pd_fall_s is not None:
        # 100 ps edge into the kit buffer that drives pd, as a logic output would
        pwl = (f"Vpwd0 pwds0 0 PWL(0 {{vdd}} {pd_fall_s:.6e} {{vdd}} "
               f"{pd_fall_s + 100e-12:.6e} 0)")
        body[body.index(PD_LINE)] = "* ge_bias's pd falls through its kit buffer\n" + pwl
    body += [
        f".tran {step_ps:g}p {stop_s:.6e} 0 {step_ps:g}p",
        ".control",
        "run",
        f"write {raw} v(clk_out) i(VDDV) v({PFG}) v(xvco.vring) v(pd0)",
        ".endc",
    ]
    title = "ring start after ge_bias's pd" if pd_fall_s is not None else "ring settled"
    return deck(title, corner, "\n".join(body))


def read_start(path):
    """time, v(clk_out), i(VDDV), v(pfg), v(vring), v(pd) from a start run's raw file."""
    names, data = read_raw(path)
    wanted = ("time", "v(clk_out)", "i(vddv)", "v(xvco.xctrl.pfg)", "v(xvco.vring)", "v(pd0)")
    missing = [n for n in wanted if n not in names]
    if missing:
        raise SimError(f"{path}: no {missing}")
    return {n: data[:, names.index(n)] for n in wanted}


# ----------------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------------
def pd_edge(t, pd, vdd):
    """Time (s) at which pd falls through VDD/2; exactly one falling edge."""
    falls = measure.crossings(t, pd, vdd / 2, "fall")
    if falls.size != 1:
        raise measure.MeasureError(f"{falls.size} falling edges of pd, not one")
    return float(falls[0])


def window_frequencies(t, clk, vdd, start_s, window_s):
    """(window mid times, frequencies) of clk_out over successive windows from start_s."""
    if not window_s > 0:
        raise measure.MeasureError(f"window {window_s} s must be positive")
    rises = measure.crossings(t, clk, vdd / 2, "rise")
    mids, freqs = [], []
    lo = start_s
    while lo + window_s <= t[-1]:
        edges = rises[(rises >= lo) & (rises < lo + window_s)]
        if edges.size < 3:
            raise measure.MeasureError(
                f"only {edges.size} rising edges in {lo * 1e6:.2f}..{(lo + window_s) * 1e6:.2f} us")
        mids.append(lo + window_s / 2)
        freqs.append(measure.frequency_lsq(edges))
        lo += window_s
    if len(freqs) < 2:
        raise measure.MeasureError("fewer than two whole windows")
    return np.array(mids), np.array(freqs)


def settling_time(mids, freqs, window_s, f_settled, tolerance, start_s=0.0, tail=5):
    """Time from start_s to the end of the last window whose frequency is off
    f_settled by more than tolerance (a share), either way.

    Fails when the last `tail` windows are not all inside half the tolerance
    (the run ended before the ring settled, or the settled value is not the
    run's), or when no window is outside (the run shows no start).
    """
    mids = np.asarray(mids, float)
    freqs = np.asarray(freqs, float)
    if mids.ndim != 1 or mids.shape != freqs.shape or mids.size < tail + 1:
        raise measure.MeasureError(f"need {tail + 1} or more windows of equal arrays")
    if not (np.all(np.isfinite(mids)) and np.all(np.isfinite(freqs))):
        raise measure.MeasureError("windows hold nan or inf")
    if np.any(np.diff(mids) <= 0):
        raise measure.MeasureError("window times must increase")
    if not (0 < tolerance < 1 and f_settled > 0 and window_s > 0):
        raise measure.MeasureError(f"tolerance {tolerance}, settled {f_settled} Hz and window "
                                   f"{window_s} s must be positive, tolerance under 1")
    off = np.abs(freqs / f_settled - 1.0)
    if np.any(off[-tail:] > tolerance / 2):
        raise measure.MeasureError(
            f"the last {tail} windows are up to {100 * off[-tail:].max():.3f} % off the settled "
            f"frequency: not settled by the run's end")
    outside = np.nonzero(off > tolerance)[0]
    if outside.size == 0:
        raise measure.MeasureError("no window outside the tolerance: the run shows no start")
    return float(mids[outside[-1]] + window_s / 2 - start_s)


def gate_capacitance(t_probe, v_probe, t_base, v_base, at_s, amps, span_s=150e-9):
    """Capacitance (F) of a node from a current step of `amps` at at_s: the
    slope of the probed run less the unprobed one over span_s after the step
    (its first 10 ns left out). The node must rise with a current into it."""
    t_probe, v_probe = measure._check(t_probe, v_probe)
    t_base, v_base = measure._check(t_base, v_base)
    if not (amps > 0 and span_s > 20e-9):
        raise measure.MeasureError(f"step {amps} A and span {span_s} s must be positive")
    lo, hi = at_s + 10e-9, at_s + span_s
    if not (t_probe[0] <= at_s and hi <= min(t_probe[-1], t_base[-1])):
        raise measure.MeasureError("the runs do not cover the probe's span")
    inside = (t_probe >= lo) & (t_probe <= hi)
    if inside.sum() < 10:
        raise measure.MeasureError("fewer than ten points in the probe's span")
    t = t_probe[inside]
    rise = v_probe[inside] - np.interp(t, t_base, v_base)
    slope = np.polyfit(t, rise, 1)[0]
    if not slope > 0:
        raise measure.MeasureError(f"the node moved {slope:.3g} V/s against a current into it")
    return float(amps / slope)


def settle_bound(share, gm_id, dv0, tau, tolerance=TOLERANCE):
    """(t_settle s, initial bound) = tau ln(share gm_id dv0 / tolerance), the
    initial bound being the ring's frequency deficit bound when pd falls.

    dv0: pfg with pd high less pfg with pd low (the gate falls as the
    header turns on), so it must be positive.
    """
    values = (share, gm_id, dv0, tau, tolerance)
    if not all(np.isfinite(v) for v in values):
        raise measure.MeasureError(f"non-finite input {values}")
    if not 0 < share <= 1:
        raise measure.MeasureError(f"the header's share {share} outside (0, 1]")
    if not (gm_id > 0 and tau > 0 and 0 < tolerance < 1):
        raise measure.MeasureError(f"gm/Id {gm_id}, tau {tau} and tolerance {tolerance} "
                                   "must be positive, the tolerance under 1")
    if not dv0 > 0:
        raise measure.MeasureError(f"the gate's step {dv0} V: it must fall when pd falls")
    bound = share * gm_id * dv0
    return float(tau * max(np.log(bound / tolerance), 0.0)), float(bound)


def deficit_ratio(f_now, f_settled, i_now, i_settled):
    """d ln f / d ln I between a point of the start and the settled ring."""
    values = (f_now, f_settled, i_now, i_settled)
    if not all(np.isfinite(v) and v > 0 for v in values):
        raise measure.MeasureError(f"frequencies and currents must be positive: {values}")
    if i_now == i_settled:
        raise measure.MeasureError("no current deficit")
    return float(np.log(f_settled / f_now) / np.log(i_settled / i_now))


def mean_in(t, v, lo, hi):
    inside = (t >= lo) & (t <= hi)
    if not inside.any():
        raise measure.MeasureError(f"no points in {lo:.3g}..{hi:.3g} s")
    return float(np.mean(v[inside]))


def run_corner(corner, folder=None, stop_us=STOP_US, step_ps=STEP_PS, transients=True,
               start_run=True):
    """The bound at a corner: a dict of figures. transients=False runs the
    filter deck alone; start_run=False leaves out the start run (the ring's
    first deficit and dlnf/dlnI)."""
    cor = corner if isinstance(corner, Corner) else Corner(folder=folder, corner=corner)
    where = Path(folder) if folder else cor.folder
    f = run(filter_deck(cor), where, "filter")
    for key in ("gm", "id", "it", "pfg_on", "pfg_off", "z0", "f3db"):
        if key not in f:
            raise SimError(f"the filter run gave no {key}")
    out = {"z0_kohm": f["z0"] / 1e3, "tau_op_us": 1e6 / (2 * np.pi * f["f3db"]),
           "gm_id_per_v": f["gm"] / f["id"], "share": f["id"] / (f["id"] + f["it"]),
           "dv0_v": f["pfg_off"] - f["pfg_on"]}
    # the bound with the .ac's tau (the ring at its DC point, not oscillating)
    t_op, bound = settle_bound(out["share"], out["gm_id_per_v"], out["dv0_v"],
                               out["tau_op_us"] * 1e-6)
    out.update(bound=bound, t_settle_op_us=t_op * 1e6)
    if not transients:
        return out
    stop = SETTLED_NS * 1e-9
    run(start_deck(cor, stop, None, step_ps, "settled.raw"), where, "settled")
    settled = read_start(where / "settled.raw")
    t = settled["time"]
    # the first 100 ns: the buffer's duty loop and the ring's start from the kick
    f_settled = vco_char.window_figures(t, settled["v(clk_out)"], cor.vdd,
                                        [(100e-9, stop)])[0]["freq"]
    i_settled = -mean_in(t, settled["i(vddv)"], 100e-9, stop)
    run(start_deck(cor, stop, None, step_ps, "gate.raw", probe=True), where, "gate")
    gate = read_start(where / "gate.raw")
    c_gate = gate_capacitance(gate["time"], gate[f"v({PFG})"], t, settled[f"v({PFG})"],
                              PROBE_AT_NS * 1e-9, PROBE_A)
    tau = f["z0"] * c_gate
    t_settle, _ = settle_bound(out["share"], out["gm_id_per_v"], out["dv0_v"], tau)
    out.update({"f_settled_mhz": f_settled / 1e6, "c_gate_pf": c_gate * 1e12,
                "tau_us": tau * 1e6, "t_settle_us": t_settle * 1e6,
                "tolerance_pct": 100 * TOLERANCE, "step_ps": step_ps})
    if not start_run:
        return out
    run(start_deck(cor, stop_us * 1e-6, PD_FALL_NS * 1e-9, step_ps, "start.raw"), where, "start")
    start = read_start(where / "start.raw")
    ts = start["time"]
    edge = pd_edge(ts, start["v(pd0)"], cor.vdd)
    window = 100e-9
    mids, freqs = window_frequencies(ts, start["v(clk_out)"], cor.vdd, edge, window)
    i_end = -mean_in(ts, start["i(vddv)"], mids[-1] - window / 2, mids[-1] + window / 2)
    out.update({
        "pd_edge_ns": edge * 1e9, "first_deficit": 1 - freqs[0] / f_settled,
        "end_us": (mids[-1] - edge) * 1e6, "end_deficit": 1 - freqs[-1] / f_settled,
        "dlnf_dlni": deficit_ratio(freqs[-1], f_settled, i_end, i_settled)})
    # the bound must hold where the run shows the ring
    bound_now = np.minimum(1.0, out["bound"] * np.exp(-(mids - edge) / tau))
    if np.any(np.abs(1 - freqs / f_settled) > bound_now):
        raise measure.MeasureError("the start run's deficit passes the bound")
    if out["dlnf_dlni"] > 1:
        raise measure.MeasureError(f"dlnf/dlnI {out['dlnf_dlni']:.3f} over 1: the bound "
                                   "needs the share times that")
    if stop_us * 1e-6 > 1.5 * t_settle:
        # a run long enough to settle reads the settling itself
        out["t_settle_run_us"] = 1e6 * settling_time(mids, freqs, window, f_settled,
                                                     TOLERANCE, start_s=edge)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stop-us", type=float, default=STOP_US)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--filter-only", action="store_true",
                        help="the .op and .ac deck alone (seconds, not an hour)")
    parser.add_argument("--no-start", action="store_true",
                        help="leave out the start run (about 18 of the 30 minutes)")
    args = parser.parse_args(argv)
    try:
        out = run_corner(args.corner, args.folder, args.stop_us,
                         transients=not args.filter_only, start_run=not args.no_start)
    except (SimError, measure.MeasureError) as error:
        print(f"ring_start: {error}", file=sys.stderr)
        return 1
    for key, value in out.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
