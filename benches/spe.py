# ============================================================================
# spe.py: static phase error of the PFD, pump and filter
# ============================================================================
"""Static phase error bench (figure spe.static_phase_error_ps).

Each copy is ge_pfd + ge_cp + ge_lpf with ge_vco's control path (the cell's
ge_vco_ctrl, from the netlist: the V-to-I XMV1 whose gate is vctrl, its
degeneration, the tuning mirror and the fixed header) on vctrl, the pump fed
by the ib_cp output of a ge_bias of its own and ge_vco_ctrl by its ib_vco
output (the other three outputs diode-loaded). The ring is left out (vring
open, the headers pull it to vdd): with it running (--vco ring: the whole
ge_vco on band 6, about 600 MHz, into ge_obuf) a sample took 6.6 times the CPU
(tt sample 1, 523 against 79 s) for the same load on vctrl (1024, 608 and
602 fF at 0.45, 0.85 and 1.25 V against 1024, 606 and 603 with the control
path alone), zeros within 0.8 ps (34.33 against 34.26 ps; the most at 1.25
V, code 0, -12.46 against -11.69 ps) and slopes within 2.3 points of the
pump's current (the cause of that difference is not traced).

One copy a deck, every charge deck on the sample's own seed: ngspice draws
mismatch in netlist order from its seed, and the charge decks hold the same devices in the same order, so every point of a
sample is the same draw of the pump, the PFD and the bias, one chip over its
icp codes and vctrl (five copies a deck made five chips of a sample; a seed a
deck made each point another chip). vctrl and the filter's inner node are preset
(.ic) and move a few mV in the run. ref and div come from PWL sources
through kit inverters: edges at 3 and 23 ns, div - ref -40 then +40 ps at
the sources, from the operating point (ge_pfd's flops hold either state
there, so the decks preset both clear, .ic on their set nodes; up and dn
must be low there). The offset of each cycle
is read where the PFD sees it, at ref0 and div0 after the bench's own
inverters (their mismatch moved it by 5.5 ps rms at the sources). The charge of each 20 ns cycle (from t = 0, and
from 3 ns before the second edge) is read from the filter's nodes
((C2 + C_load) dv(vctrl) + C1 dv(x): C1 and C2 from a small-signal run of
ge_lpf at the corner, C_load the capacitance that the pump and ge_vco's
control path add on vctrl at the point's level); the line of charge against
offset gives the zero-charge offset (the static phase error), and its slope
must be the pump's current (the icp table scaled by the pump's own ib, read
from its bias diode) within 25%, else the run fails.

Points: every icp code at vctrl 0.85 V; codes 0 and 7 (10 and 40 uA) at
0.45 to 1.25 V in 50 mV steps at every corner (the zero's peak lay at 1.05
to 1.10 V at corners once read at three levels only). The row's figure and
its slope check come from these points in every sample, which also print
both_on_ps (the longest time up and dn are both above VDD/2, the mean of a
point's two cycles). On each corner's first sample a pass without mismatch
(the project's header for no sample) reads code 0 in 100 mV steps and prints
zero_nominal_ps, the largest zero without mismatch (the zero grows as 1/I,
so the lowest code holds the largest); a run outside signoff without a seed
prints it from its own zeros. The figures that decide no row (extras) are read on the first
sample at tt only (or with --extras, at any corner and seed outside
signoff, for a make target): one copy at 40 uA gets one-sided pulses of +7
and -7 ns, and vdum must follow vctrl (figure vdum_error_mv); the ofs = +32
bleed at every code as a DC current into the held vctrl of one pump (the
zero at ofs = +32 is the zero at ofs = 0 moved by bleed x 20 ns / slope); a
sweep for the sign latch, printed as the sign threshold against each zero
and the centring ofs codes. They took 31 % of a sample at tt.

Decks run one at a time; a charge deck's ngspice peaks at about 0.3 GB,
the bleed deck's (eight pumps) at 0.9 GB, the bench's peak. Each deck keeps
only the vectors that it writes.

Accuracy (charge decks at reltol 1e-4, trtol 2, 1 ns steps at most):
static_phase_error_ps: each zero within 0.9 ps, each slope within 3.1
  points, of a run at reltol 1e-5 and 10 ps steps (the present PFD and pump
  without mismatch: code 0 at tt 0.45 and 1.25 V, sf_cold 0.45 V, fs_hot
  0.85 V, code 7 at tt 0.85 V); with the former kit-cell PFD within 0.8 ps
  and 1 point (sf_cold sample 3, code 0 at 0.80 to 1.05 V), and within 1.5
  ps of trtol 1 (tt sample 1, twelve points); at reltol 1e-3 zeros moved by
  up to 13 ps and slopes by up to 18 points. Starting from the operating point in place
  of a warm-up pulse 10 ns before the first cycle moves the zeros by up to
  2.1 ps (the same copies); ref and div's duty does not move them (0.01 ps).
  The vctrl grid: on one pump (one draw, ss_hot, 50 mV steps) the zero
  moves smoothly (code 0: -24.0 ps at 0.45 V, +12.4 at 0.95, -5.9 at 1.25;
  code 7: +18.1 to +32.9); a 100 mV grid would pass a peak by 1.4 ps at
  most (code 0's largest second difference), the 50 mV grid by about a
  quarter of that.
vdum_error_mv: the same transient settings; within 0.5 mV of reltol 1e-5
  and 20 ps steps, and of reltol 1e-3 (tt, no mismatch: 211.3 to 211.8 mV).
sign_threshold_ps: the sweep's 4 ps grid (+-2 ps), reltol 1e-3; the
  decisions hold through 1 ns and 0.5 ns steps (tt sample 1).
sign_threshold_minus_zero_ps, ofs_center_icp*: from the zeros above and the
  threshold (+-2 ps); the bleed from operating points at reltol 1e-4.
ib_min_ua, ib_max_ua, vpre_085: operating point at reltol 1e-3.
"""
import argparse
import copy as copying
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ge import spice  # noqa: E402
from ge.measure import MeasureError  # noqa: E402
from ge.spe_measure import (ICP_UNITS, bleed_zero, both_on_time, centre_code,  # noqa: E402
                            edge_offsets, filter_charges, icp_current, sign_threshold,
                            worst_abs, worst_follow_error, zero_charge_offset)

T_REF = 20e-9
EDGE = 60e-12        # PWL edge into the driving inverters
SAMPLE = 3e-9        # charges are read this long before each ref edge
VC_MID = 0.85
CODES = tuple(range(8))
EXTREMES = (0, 7)
VC_LEVELS = [round(0.45 + 0.05 * k, 2) for k in range(17)]   # 0.45 to 1.25 V
CHARGE_OFFSETS = [-40e-12, 40e-12]
ONE_SIDED = [7e-9, -7e-9]            # up only, then dn only, at 40 uA
OFS_CODE = 32
# charge decks: the first measured edge SAMPLE after the operating point, the
# second a period later; ref and div high for 18 ns, so the second fall comes
# after the run's end (the falls cost as many time points as the rises; the
# duty moves no charge)
T0 = SAMPLE
HIGH = 18e-9
# the one-sided copy: no edge while a pulse runs (up 3 to 10 ns, dn 16 to
# 23 ns): ref falls at 13 ns, div at 14 ns and after the run's end
ONE_SIDED_REF_HIGH = [10e-9, HIGH]
ONE_SIDED_DIV_HIGH = [4e-9, 25e-9]
# reltol 1e-4, trtol 2, steps of 1 ns at most: zeros within 0.8 ps and slopes
# within 1 point of reltol 1e-5 and 10 ps steps (sf_cold sample 3, five
# copies; trtol 1 the same with 27% more time points, trtol 3 2.2 ps and 6
# points); at reltol 1e-3 (the loose Newton test on vctrl's 0.85 V against
# its 0.3 mV steps) the zeros moved by up to 13 ps and the slopes by up to 18
# points.
# noopiter: the plain Newton start never converges on these decks, so the
# operating point goes straight to gmin stepping (the same point, 100
# iterations fewer).
TRAN = ".tran 5p {tstop:.4e} 0 1n"
CHARGE_OPTIONS = ".option method=trap reltol=1e-4 rshunt=1e12 trtol=2 vntol=1e-7 abstol=1e-13 noopiter"
# the sign sweep keeps its warm-up cycle and reltol 1e-3 (its decisions hold
# through 1 ns and 0.5 ns steps)
T0_SIGN = 2e-9       # warm-up edge
T_WARM = 10e-9       # warm-up cycle (clears the flops' power-up state)
# +-64 ps: a sample's threshold lay at +26 ps once (tt, sample 1, with ge_bias's
# pump core before its pull-ups), outside the former +-24 ps, and the bench stopped
SIGN_OFFSETS = list(np.arange(-64e-12, 64.1e-12, 4e-12))
SIGN_OPTIONS = ".option method=trap rshunt=1e12 trtol=1 vntol=1e-7 abstol=1e-13 noopiter"
PER_BIAS = 5                         # outputs of a ge_bias
BIAS_OUTS = ("ib_dtc", "ib_cp", "ib_vco", "ib_buf", "ib_dcm")
CP_OUT = BIAS_OUTS.index("ib_cp")
VCO_OUT = BIAS_OUTS.index("ib_vco")
# the pump's own ib: the current of its bias diode (ge_cp's XMib), read at t = 0
IB_PROBE = "@m.xc0.xmib.msky130_fd_pr__nfet_01v8[id]"


def log(*args):
    print(*args, file=sys.stderr, flush=True)


def vctrl_levels(corner):
    """vctrl levels of codes 0 and 7 at a corner: 0.45 to 1.25 V in 50 mV steps
    at every corner (the zero's peak lies at 1.05 to 1.10 V at some)."""
    if corner not in spice.CORNERS:
        raise MeasureError(f"unknown corner {corner!r}")
    return list(VC_LEVELS)


def vctrl_points(corner):
    """(code, vctrl) points of the zero-charge figure at a corner."""
    pts = [(c, VC_MID) for c in CODES]
    pts += [(c, v) for c in EXTREMES for v in vctrl_levels(corner) if v != VC_MID]
    return pts


def edge_times(n, t0=T0, warm=None):
    """Ref edge times: n cycles of T_REF from t0 (after a warm-up cycle if warm)."""
    first = [t0] if warm else []
    start = t0 + warm if warm else t0
    return first + [start + k * T_REF for k in range(n)]


def pwl_edges(name, node, times, delays, vdd, high):
    """PWL source that falls at each edge (the kit inverter turns it into a rise)
    and rises again high[k] later."""
    pts = [(0.0, vdd)]
    for e, d, h in zip(times, delays, high):
        t = e + d
        pts += [(t - EDGE / 2, vdd), (t + EDGE / 2, 0.0),
                (t + h - EDGE / 2, 0.0), (t + h + EDGE / 2, vdd)]
    if any(b <= a for (a, _), (b, _) in zip(pts, pts[1:])):
        raise MeasureError(f"PWL {name}: edges out of order")
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in pts)
    return f"V{name} {node} 0 PWL({text})"


def statics(vdd):
    """Logic levels through kit buffers, as the logic drives them."""
    return f"""Vlo lo_in 0 0
Vhi hi_in 0 {vdd}
Xblo lo_in 0 0 vdd vdd lo sky130_fd_sc_hd__buf_2
Xbhi hi_in 0 0 vdd vdd hi sky130_fd_sc_hd__buf_2
"""


def bias_block(g):
    """ge_bias g with psel = 01 (0.85 V); its outputs ib{g}_0..4 feed five copies."""
    outs = " ".join(f"ib{g}_{k}" for k in range(len(BIAS_OUTS)))
    return (f"Xb{g} vdd 0 lo lo hi {outs} vpre{g} ge_bias\n"
            f".nodeset v(xb{g}.vpa)=1.05 v(xb{g}.na)=0.7 v(xb{g}.nb)=1.2 "
            f"v(xb{g}.gb)=0.7 v(xb{g}.cb)=0.5\n")


def diode_load(node):
    return (f"XL{node} {node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 "
            "as=1.16 ad=1.16 ps=8.58 pd=8.58\n")


def require_vco(corner):
    """Fail unless the netlist holds ge_vco and its control path ge_vco_ctrl."""
    text = Path(corner.netlist).read_text()
    for cell in ("ge_vco_ctrl", "ge_vco"):
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I):
            raise spice.SimError(f"{cell} is missing from the netlist {corner.netlist}: "
                                 "the spe bench loads vctrl with ge_vco's control path")


def vco_load(j, ib, mode, vdd):
    """ge_vco's load on vctrl (vc{j}), its ib from a ge_bias ib_vco output.

    mode "ctrl": ge_vco_ctrl, the cell's own control path (the V-to-I XMV1
    whose gate is vctrl, XRV, the tuning mirror and the fixed header), its
    vring open (the headers pull it to vdd). mode "ring": the whole ge_vco,
    its ring running on band 6 (about 600 MHz at tt) into ge_obuf with the
    loop's wire estimates; what lies behind the buffer does not reach vctrl.
    Both are placed after every other device of a deck, so that the pump's,
    the PFD's and the bias's mismatch draws do not depend on the mode.
    """
    if mode == "ctrl":
        return f"Xv{j} vdd 0 vc{j} {ib} vring{j} ge_vco_ctrl\n"
    if mode != "ring":
        raise MeasureError(f"unknown ge_vco load {mode!r}")
    return f"""Xv{j} vdd 0 vc{j} {ib} lo hi hi lo outp{j} outn{j} ge_vco
Cwop{j} outp{j} 0 5f $ wire estimate, 50 um
Cwon{j} outn{j} 0 5f $ wire estimate, 50 um
Xob{j} vdd 0 outp{j} outn{j} clk{j} ge_obuf
Cwclk{j} clk{j} 0 15f $ wire estimate, 150 um
Cload{j} clk{j} 0 100f $ the SoC load of the specification
.ic v(outp{j})=0 v(outn{j})={vdd} v(xob{j}.vavg)={vdd / 2} v(xob{j}.vtrim)={vdd / 2}
"""


def div_drive(j, src, driver):
    """div{j} from the source net src, as (devices, wires): a kit inv_2 (the
    zero-charge decks), or "ge_div": ge_div's own output driver, loaded as in
    ge_pll by the logic's clock buffer and 100 um of wire."""
    if driver == "inv":
        return (f"Xdd{j} {src} 0 0 vdd vdd div{j} sky130_fd_sc_hd__inv_2",
                f"Cwd{j} div{j} 0 5f $ wire estimate, 50 um")
    if driver == "ge_div":
        return (f"Xdd{j} vdd 0 {src} div{j} ge_div_driver\n"
                f"Xbd{j} div{j} 0 0 vdd vdd clkdiv{j} sky130_fd_sc_hd__buf_2 $ the logic's clk_div buffer",
                f"Cwd{j} div{j} 0 10f $ wire estimate, 100 um (as in ge_pll)")
    raise MeasureError(f"unknown div driver {driver!r}")


def copy(j, code, ofs, vctrl, ib, div, vpre="vpre0", div_driver="inv"):
    """PFD + pump + filter copy j at icp code, ofs and preset vctrl, on bias nets
    ib and vpre; div from the net div through div_driver (div_drive)."""
    bits = [("hi" if (code >> b) & 1 else "lo") for b in (2, 1, 0)]
    obits = [("hi" if (ofs >> b) & 1 else "lo") for b in range(6, -1, -1)]
    drive, wire = div_drive(j, div, div_driver)
    return f"""* copy {j}: icp code {code}, ofs {ofs}, vctrl {vctrl}
Xrd{j} rsrc 0 0 vdd vdd ref{j} sky130_fd_sc_hd__inv_2
{drive}
Cwr{j} ref{j} 0 5f $ wire estimate, 50 um
{wire}
Xp{j} vdd 0 ref{j} div{j} up{j} upb{j} dn{j} dnb{j} sign{j} ge_pfd
Xsl{j} sign{j} 0 0 vdd vdd signl{j} sky130_fd_sc_hd__inv_1
Cwu{j} up{j} 0 5f $ wire estimate, 40 um
Cwub{j} upb{j} 0 5f $ wire estimate, 40 um
Cwn{j} dn{j} 0 5f $ wire estimate, 40 um
Cwnb{j} dnb{j} 0 5f $ wire estimate, 40 um
Xc{j} vdd 0 up{j} upb{j} dn{j} dnb{j} {ib} {' '.join(bits)} {' '.join(obits)} lo {vpre} vc{j} ge_cp
Cwv{j} vc{j} 0 15f $ wire estimate, 150 um (as in ge_pll)
Xf{j} vc{j} 0 ge_lpf
.ic v(vc{j})={vctrl} v(xf{j}.x)={vctrl}
.ic v(xp{j}.yu)={{vdd}} v(xp{j}.yd)={{vdd}}
"""


def make_deck(corner, name, body, tstop, probes, options):
    """The deck text of one transient run, on the sample's seed; only the probes are kept."""
    text = f"""{body}
{options}
{TRAN.format(tstop=tstop)}
.control
save {' '.join(probes)}
run
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {' '.join(probes)}
.endc
"""
    return name, spice.deck(f"spe {name}", corner, text)


def run_deck(corner, name, deck):
    start = time.time()
    spice.run(deck, corner.folder, name)
    log(f"{name}: {time.time() - start:.1f} s")
    return spice.read_wrdata(Path(corner.folder) / f"{name}.txt")


def sample_times():
    """Times that bound the two measured cycles (SAMPLE before each ref edge)."""
    e = edge_times(2)
    return [e[0] - SAMPLE, e[1] - SAMPLE, e[1] + T_REF - SAMPLE]


def follow_windows():
    """Windows of the one-sided pulses (8 ns before each ref edge to 12 ns after)."""
    return [(max(0.0, e - 8e-9), e + 12e-9) for e in edge_times(2)]


def edge_windows():
    """Windows that hold the PFD's input edges of the two measured cycles (the
    PWL's edge plus the kit inverter's delay, offsets +-40 ps)."""
    return [(e - 0.5e-9, e + 1.5e-9) for e in edge_times(2)]


def pulse_windows():
    """Windows that hold each measured cycle's up and dn pulses."""
    return [(e - 0.5e-9, e + 4e-9) for e in edge_times(2)]


def charge_deck(corner, name, code, ofs, vctrl, kind, vco="ctrl"):
    """Deck of one copy on a ge_bias of its own, fed from its ib_cp output.

    kind is "charge" (offsets -40, +40 ps) or "one_sided" (+7, -7 ns).
    """
    vdd = corner.vdd
    times = edge_times(2)
    if kind == "one_sided":
        delays, ref_high, div_high = ONE_SIDED, ONE_SIDED_REF_HIGH, ONE_SIDED_DIV_HIGH
    elif kind == "charge":
        delays, ref_high, div_high = CHARGE_OFFSETS, [HIGH] * 2, [HIGH] * 2
    else:
        raise MeasureError(f"unknown copy kind {kind!r}")
    body = [f"VDD vdd 0 {vdd}", statics(vdd), bias_block(0),
            pwl_edges("r", "rsrc", times, [0.0, 0.0], vdd, ref_high),
            pwl_edges("d", "dsrc", times, delays, vdd, div_high),
            copy(0, code, ofs & 0x7F, vctrl, f"ib0_{CP_OUT}", "dsrc")]
    body += [diode_load(f"ib0_{k}") for k in range(PER_BIAS) if k not in (CP_OUT, VCO_OUT)]
    body.append(vco_load(0, f"ib0_{VCO_OUT}", vco, vdd))
    probes = ["v(vc0)", "v(xf0.x)", "v(up0)", "v(dn0)", "v(ref0)", "v(div0)", IB_PROBE]
    if kind == "one_sided":
        probes.append("v(xc0.vdum)")
    # the run ends at the last sample, past the last pulse's settling
    tstop = sample_times()[-1] + 0.1e-9
    return make_deck(corner, name, "\n".join(body), tstop, probes, CHARGE_OPTIONS)


def check_start(name, w, vdd):
    """The pump's own ib (A); up and dn must be low at the operating point
    (no warm-up cycle clears them)."""
    for key in ("v(up0)", "v(dn0)", "v(ref0)", "v(div0)", "v(vc0)", "v(xf0.x)", IB_PROBE):
        if key not in w:
            raise spice.SimError(f"{name}: no {key} in the waveform file")
    for key in ("v(up0)", "v(dn0)"):
        if w[key][0] > vdd / 2:
            raise MeasureError(f"{name}: {key} is high at the operating point")
    ib = float(w[IB_PROBE][0])
    if not 0 < ib < 100e-6:
        raise MeasureError(f"{name}: the pump's ib is {ib:.3e} A")
    return ib


def read_offsets(w, vdd):
    """div - ref (s) of the two measured cycles at the PFD's inputs (ref0 and
    div0, after the bench's own kit inverters), at half the supply."""
    return edge_offsets(w["time"], w["v(ref0)"], w["v(div0)"], vdd / 2, edge_windows())


def read_both_on(w, vdd):
    """The PFD's both-on time (s): up and dn both above half the supply, the
    mean of the two measured cycles (at +-40 ps each is the later pulse's width)."""
    return float(np.mean([both_on_time(w["time"], w["v(up0)"], w["v(dn0)"], vdd / 2, a, b)
                          for a, b in pulse_windows()]))


def read_charges(w, caps, load):
    """Charges (C) of the two measured cycles (load: the point's own capacitance on vctrl)."""
    c1, c2 = caps
    return filter_charges(w["time"], w["v(vc0)"], w["v(xf0.x)"], sample_times(), c2 + load, c1)


def sign_deck(corner, vco="ctrl"):
    """Deck of one copy with a sweep of offsets for the sign latch (the sample's own seed)."""
    vdd = corner.vdd
    delays = [0.0] + SIGN_OFFSETS
    times = edge_times(len(SIGN_OFFSETS), T0_SIGN, T_WARM)
    high = [T_WARM / 2] + [T_REF / 2] * len(SIGN_OFFSETS)
    body = [f"VDD vdd 0 {vdd}", statics(vdd), bias_block(0),
            pwl_edges("r", "rsrc", times, [0.0] * len(delays), vdd, high),
            pwl_edges("d", "dsrc", times, delays, vdd, high),
            copy(0, 3, 0, VC_MID, "ib0_0", "dsrc")]
    body += [diode_load(f"ib0_{k}") for k in range(1, PER_BIAS) if k != VCO_OUT]
    body.append(vco_load(0, f"ib0_{VCO_OUT}", vco, vdd))
    tstop = times[-1] + T_REF
    text = f"""{chr(10).join(body)}
{SIGN_OPTIONS}
{TRAN.format(tstop=tstop)}
.control
save v(sign0)
run
set wr_singlescale
set wr_vecnames
wrdata sign.txt v(sign0)
.endc
"""
    return "sign", spice.deck("spe sign", corner, text)


def sign_result(w, vdd):
    """The sign latch's threshold (s) from its decisions over the sweep."""
    t, v = w["time"], w["v(sign0)"]
    # the decision of cycle k is retimed at ref's fall (edge + 10 ns); read it at +18 ns
    reads = np.array(edge_times(len(SIGN_OFFSETS), T0_SIGN, T_WARM)[1:]) + 18e-9
    if reads[-1] > t[-1]:
        raise MeasureError("sign run too short")
    decisions = (np.interp(reads, t, v) > vdd / 2).astype(int)
    log(f"  sign decisions {decisions.tolist()}")
    return sign_threshold(SIGN_OFFSETS, decisions)


def bias_run(corner):
    """ge_bias's outputs (diode-loaded) and vpre; C1 and C2 of ge_lpf at the corner.

    C1 + C2 from the filter's admittance at 1 kHz (R1 C1 omega 4e-3), C2 from
    it at 1 GHz (C1's branch is then R1 alone, a real admittance). On the
    sample's own seed.
    """
    vdd = corner.vdd
    body = (f"VDD vdd 0 {vdd}\n" + statics(vdd) + bias_block(0)
            + "".join(f"Vm{k} ib0_{k} m{k} 0\n" + diode_load(f"m{k}") for k in range(len(BIAS_OUTS)))
            + "Vcal cal 0 dc 0.85 ac 1\nXfcal cal 0 ge_lpf\n"
            + ".option rshunt=1e12\n.control\nop\n"
            + "".join(f"let ib_{k} = i(vm{k})\nprint ib_{k}\n"
                      for k in range(len(BIAS_OUTS)))
            + "let vpre = v(vpre0)\nprint vpre\n"
            + "ac lin 1 1e3 1e3\nlet c_tot = -imag(i(vcal))/(2*pi*1e3)\nprint c_tot\n"
            + "ac lin 1 1e9 1e9\nlet c_top = -imag(i(vcal))/(2*pi*1e9)\nprint c_top\n"
            + ".endc\n")
    deck = spice.deck("spe bias", corner, body)
    vals = spice.run(deck, corner.folder, "bias")
    need = [f"ib_{k}" for k in range(len(BIAS_OUTS))] + ["vpre", "c_tot", "c_top"]
    missing = [k for k in need if k not in vals]
    if missing:
        raise spice.SimError(f"bias: no {missing}")
    ib = np.array([vals[f"ib_{k}"] for k in range(len(BIAS_OUTS))])
    c2 = vals["c_top"]
    c1 = vals["c_tot"] - c2
    if not (0 < c2 < c1):
        raise MeasureError(f"filter capacitances C1 {c1:.3e}, C2 {c2:.3e} F out of order")
    return ib, vals["vpre"], (c1, c2)


def pump_lines(n, code, vctrl, ib, ofs5="lo"):
    """Idle pump n (up = dn = 0) at icp code, ofs5 on net ofs5, vctrl held by Vcal{n}.

    No ge_vco here: the bleed deck reads DC currents, which its gate does not
    carry; load_deck adds it."""
    bits = " ".join("hi" if (code >> b) & 1 else "lo" for b in (2, 1, 0))
    return [f"Xc{n} vdd 0 lo hi lo hi {ib} {bits} lo {ofs5} lo lo lo lo lo lo vpre0 vc{n} ge_cp",
            f"Cwv{n} vc{n} 0 15f $ wire estimate, 150 um (as in ge_pll)",
            f"Vcal{n} vc{n} 0 dc {vctrl} ac 1"]


def load_deck(corner, name, points, vco="ctrl"):
    """Deck of the AC runs for up to PER_BIAS points: the pumps on ge_bias 0,
    each point's ge_vco on an output of ge_bias 1."""
    vdd = corner.vdd
    lines = [f"VDD vdd 0 {vdd}", statics(vdd), bias_block(0)]
    lines += [diode_load(f"ib0_{k}") for k in range(len(points), PER_BIAS)]
    for n, (code, vctrl) in enumerate(points):
        lines += pump_lines(n, code, vctrl, f"ib0_{n}")
    lines.append(bias_block(1))
    lines += [diode_load(f"ib1_{k}") for k in range(len(points), PER_BIAS)]
    lines += [vco_load(n, f"ib1_{n}", vco, vdd) for n in range(len(points))]
    ctl = (".option rshunt=1e12 noopiter\n.control\nop\nac lin 1 1e6 1e6\n"
           + "".join(f"let cl{n} = -imag(i(vcal{n}))/(2*pi*1e6)\nprint cl{n}\n"
                     for n in range(len(points)))
           + ".endc\n")
    return spice.deck(f"spe {name}", corner, "\n".join(lines) + "\n" + ctl)


def load_run(corner, levels, vco="ctrl"):
    """Capacitance (F) that ge_cp, ge_vco's control path and the wire put on
    vctrl at each level (code 0).

    The charge of a cycle sits on C2, C1 and these (0.6 to 1.0 pF against
    C2's 1.4 pF at tt sample 1: the pump's amplifiers' input pairs and
    switches' drains about 0.27 to 0.45 pF, ge_vco's V-to-I gate, degenerated
    by XRV, 0.28 to 0.58 pF, the most at 0.45 V); each is
    read from the node's admittance at 1 MHz around the point's operating
    point, pump idle (up = dn = 0), where the amplifiers follow vctrl as they
    do between pulses. Five points a deck, one deck after another. The code
    moves it by 3 fF at most (codes 0 to 7 at 0.45, 0.85 and 1.25 V, ss_hot
    sample 1): 0.2% of C2 + C_load on a slope, nothing on a zero.
    """
    points = [(0, v) for v in levels]
    out = {}
    for d, first in enumerate(range(0, len(points), PER_BIAS)):
        group = points[first:first + PER_BIAS]
        vals = spice.run(load_deck(corner, f"load{d}", group, vco), corner.folder, f"load{d}")
        for n, pt in enumerate(group):
            c = vals.get(f"cl{n}")
            if c is None or not 0 < c < 5e-12:
                raise MeasureError(f"load: capacitance on vctrl at {pt} is {c}")
            out[pt] = c
    return out


def load_at(loads, code, vctrl):
    """A point's load: that of its level (read at code 0)."""
    return loads[(0, vctrl)]


def bleed_deck(corner):
    """Deck of every code's pump at 0.85 V, operating points at ofs = 0 and ofs = +32.

    ofs5 (32 LSB) of every pump comes from a kit buffer whose input is
    altered between the two operating points; each pump's bleed is the
    change of the current that it sends into Vcal.
    """
    vdd = corner.vdd
    groups = [CODES[k:k + PER_BIAS] for k in range(0, len(CODES), PER_BIAS)]
    lines = [f"VDD vdd 0 {vdd}", statics(vdd), "Vofs ofs_in 0 0",
             "Xbofs ofs_in 0 0 vdd vdd ofs5 sky130_fd_sc_hd__buf_2"]
    for g, group in enumerate(groups):
        lines.append(bias_block(g))
        lines += [diode_load(f"ib{g}_{k}") for k in range(len(group), PER_BIAS)]
    for code in CODES:
        g, k = divmod(code, PER_BIAS)
        pump = pump_lines(code, code, VC_MID, f"ib{g}_{k}", "ofs5")
        pump[0] = pump[0].replace(" vpre0 ", f" vpre{g} ")
        lines += pump
    ctl = (".option reltol=1e-4 rshunt=1e12 noopiter\n.control\nop\n"
           + "".join(f"let z{c} = i(vcal{c})\nprint z{c}\n" for c in CODES)
           + f"alter vofs dc = {vdd}\nop\n"
           + "".join(f"let s{c} = i(vcal{c})\nprint s{c}\n" for c in CODES)
           + ".endc\n")
    return spice.deck("spe bleed", corner, "\n".join(lines) + "\n" + ctl)


def bleed_run(corner):
    """DC current (A) that ofs = +32 adds into the held vctrl, for each code."""
    vals = spice.run(bleed_deck(corner), corner.folder, "bleed")
    out = {}
    for c in CODES:
        z, s = vals.get(f"z{c}"), vals.get(f"s{c}")
        if z is None or s is None:
            raise spice.SimError(f"bleed: no current for code {c}")
        out[c] = s - z
    return out


EXTRAS_CORNER = "tt"


def extras_due(corner, forced=False):
    """Whether a run reads the figures that decide no row (the one-sided
    pulses' vdum_error_mv, the ofs bleed and the sign sweep): on the first
    sample at tt, or when asked (--extras)."""
    return forced or (corner.first_sample and corner.name == EXTRAS_CORNER)


def jobs_of(corner, extras=True):
    """The copies of a corner: (code, ofs, vctrl, kind); the one-sided copy
    only with the extras."""
    jobs = [(c, 0, v, "charge") for c, v in vctrl_points(corner)]
    return jobs + ([(7, 0, VC_MID, "one_sided")] if extras else [])


def parse_args(argv=None):
    ap = argparse.ArgumentParser(
        description="Static phase error of ge_pfd + ge_cp + ge_lpf loaded by ge_vco's control path.")
    ap.add_argument("--corner", choices=sorted(spice.CORNERS),
                    help="run at this corner outside signoff (default: signoff's corner, else tt)")
    ap.add_argument("--seed", type=int,
                    help="outside signoff: mismatch on, drawn from this seed (signoff's sample N "
                         "is seed N); default: no mismatch")
    ap.add_argument("--extras", action="store_true",
                    help="also read vdum_error_mv, the ofs bleed and the sign threshold "
                         "(done anyway on tt's first sample)")
    ap.add_argument("--vco", choices=("ctrl", "ring"), default="ctrl",
                    help="ge_vco's load on vctrl: its control path (the bench's), or the whole "
                         "cell with its ring running (a check, 6.6 times the CPU at tt)")
    ap.add_argument("--folder", help="run folder outside signoff (default build/bench/spe_CORNER)")
    return ap.parse_args(argv)


def corner_of(args):
    """The corner: signoff's (its environment), or named with an optional seed."""
    inside = bool(os.environ.get("SIGNOFF_HEADER"))
    if inside and args.corner is None:
        if args.seed is not None:
            raise MeasureError("--seed is for runs outside signoff (signoff sets the sample)")
        return spice.Corner()
    return spice.Corner(folder=args.folder, corner=args.corner or "tt", seed=args.seed)


def nominal_corner(corner):
    """The corner without mismatch: the sample's own corner when it has no
    sample, else the same corner with the project's header for no sample
    (spice.header_for, in a folder of its own)."""
    if not corner.seed:
        return corner
    nominal = copying.copy(corner)
    folder = Path(corner.folder) / "nominal"
    folder.mkdir(parents=True, exist_ok=True)
    nominal.header = spice.header_for(corner.name, folder, seed=None)
    nominal.seed = None
    return nominal


def nominal_levels(corner):
    """vctrl levels of the pass without mismatch: every other level of the grid
    (100 mV steps; the zero without mismatch moved by 3 ps at most between 50 mV
    steps at tt), a figure that decides no row."""
    return vctrl_levels(corner)[::2]


def nominal_due(corner):
    """Whether a run reads the zero without mismatch (zero_nominal_ps) in a pass
    of its own: on each corner's first sample (a run without a sample reads it
    from its own zeros)."""
    return bool(corner.seed) and corner.first_sample


def run_points(corner, jobs, prefix, caps, loads, vco):
    """Charge and one-sided decks of jobs, one at a time; zeros (s) and slopes
    (A) by (code, vctrl), both-on times (s) and the one-sided follow error (V)."""
    decks = [charge_deck(corner, f"{prefix}{n}", *job, vco=vco) for n, job in enumerate(jobs)]
    zeros, slopes, both_on, follow = {}, {}, {}, None
    for (name, deck), (code, ofs, vctrl, kind) in zip(decks, jobs):
        w = run_deck(corner, name, deck)
        ib_own = check_start(name, w, corner.vdd)
        q = read_charges(w, caps, load_at(loads, code, vctrl))
        if kind == "one_sided":
            if "v(xc0.vdum)" not in w:
                raise spice.SimError(f"{name}: no v(xc0.vdum) in the waveform file")
            follow = worst_follow_error(w["time"], w["v(xc0.vdum)"], w["v(vc0)"], follow_windows())
            log(f"  one-sided at {ICP_UNITS[code]} units: charges {np.round(q * 1e15, 1)} fC, "
                f"worst |vdum - vctrl| {follow * 1e3:.2f} mV")
            continue
        offsets = read_offsets(w, corner.vdd)
        current = icp_current(code, ib_own)
        z, slope = zero_charge_offset(offsets, q, current=current)
        on = read_both_on(w, corner.vdd)
        log(f"  {prefix} vctrl {vctrl:.2f} icp {ICP_UNITS[code]} units: zero {z * 1e12:+.2f} ps, "
            f"slope {slope * 1e6:.2f} uA of {current * 1e6:.2f} (ib {ib_own * 1e6:.3f} uA), "
            f"offsets at the PFD {np.round(offsets * 1e12, 2)} ps, both-on {on * 1e12:.1f} ps, "
            f"charges {np.round(q * 1e15, 3)} fC")
        zeros[(code, vctrl)], slopes[(code, vctrl)], both_on[(code, vctrl)] = z, slope, on
    return zeros, slopes, both_on, follow


def main(argv=None):
    args = parse_args(argv)
    start = time.time()
    corner = corner_of(args)
    require_vco(corner)
    extras = extras_due(corner, args.extras)
    nominal = nominal_due(corner)
    log(f"corner {corner.name}, vdd {corner.vdd}, temp {corner.temp}, seed {corner.seed}, "
        f"folder {corner.folder}, ge_vco load {args.vco}, extras {'on' if extras else 'off'}, "
        f"pass without mismatch {'on' if nominal else 'off'}")
    ib, vpre, caps = bias_run(corner)
    if np.any(ib <= 0):
        raise MeasureError(f"bias outputs not sourcing: {ib}")
    log(f"  ib {np.round(ib * 1e6, 3)} uA, vpre {vpre:.4f} V, "
        f"C1 {caps[0] * 1e12:.3f} pF, C2 {caps[1] * 1e12:.3f} pF")
    jobs = jobs_of(corner.name, extras)
    loads = load_run(corner, vctrl_levels(corner.name), args.vco)
    log("  load on vctrl: " + ", ".join(f"{c}/{v:.2f} V {x * 1e15:.0f} fF"
                                        for (c, v), x in sorted(loads.items())))
    bleed = bleed_run(corner) if extras else None
    # one run at a time: a run's peak memory is then the bench's
    zeros, slopes, both_on, follow = run_points(corner, jobs, "charge", caps, loads, args.vco)
    if nominal:
        # code 0 at every level: the zero grows as 1/I, so the lowest code holds the
        # largest; C1, C2 and vctrl's load are the sample's (mismatch moves them by
        # nothing that counts)
        nominal_jobs = [(0, 0, v, "charge") for v in nominal_levels(corner.name)]
        zeros_nominal = run_points(nominal_corner(corner), nominal_jobs, "nominal", caps, loads,
                                   args.vco)[0]
    elif not corner.seed:
        zeros_nominal = zeros
    else:
        zeros_nominal = None
    figures = {"static_phase_error_ps": worst_abs(list(zeros.values())) * 1e12}
    figures["both_on_ps"] = max(both_on.values()) * 1e12
    log(f"  both-on {min(both_on.values()) * 1e12:.1f} to {figures['both_on_ps']:.1f} ps")
    if zeros_nominal is not None:
        figures["zero_nominal_ps"] = worst_abs(list(zeros_nominal.values())) * 1e12
        log("  zero without mismatch: " + ", ".join(f"{ICP_UNITS[c]} units/{v:.2f} V {z * 1e12:+.1f}"
                                                    for (c, v), z in sorted(zeros_nominal.items())))
    if extras:
        if follow is None:
            raise MeasureError("no one-sided run")
        figures["vdum_error_mv"] = follow * 1e3
        threshold = sign_result(run_deck(corner, *sign_deck(corner, args.vco)), corner.vdd)
        log(f"  sign threshold {threshold * 1e12:+.1f} ps")
        figures["sign_threshold_minus_zero_ps"] = \
            worst_abs([threshold - z for z in zeros.values()]) * 1e12
        for code in CODES:
            z0, slope = zeros[(code, VC_MID)], slopes[(code, VC_MID)]
            z32 = bleed_zero(z0, bleed[code], slope, T_REF)
            c, step = centre_code(z0, z32, OFS_CODE, threshold)
            log(f"  icp {ICP_UNITS[code]} units: zero {z0 * 1e12:+.2f} ps, threshold - zero "
                f"{(threshold - z0) * 1e12:+.2f} ps, ofs bleed {bleed[code] * 1e9:+.2f} nA, "
                f"ofs step {step * 1e12:+.3f} ps, centre code {c}")
            figures[f"ofs_center_icp{ICP_UNITS[code]}"] = c
        figures["sign_threshold_ps"] = threshold * 1e12
    figures["ib_min_ua"] = float(ib.min()) * 1e6
    figures["ib_max_ua"] = float(ib.max()) * 1e6
    figures["vpre_085"] = vpre
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"total {time.time() - start:.1f} s wall, {ru.ru_utime + ru.ru_stime:.1f} s CPU of the ngspice runs")
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, MeasureError, OSError, ValueError) as exc:
        log(f"spe: {exc}")
        sys.exit(1)
