#!/usr/bin/env python3
# ============================================================================
# loop.py: whole-loop lock at 990 MHz
# ============================================================================
"""Loop bench of the whole IP, in the specification's two-run form.

The bench finds the band and tuning curve of the starting channel with its
own oscillator runs and the final channel's DTC trim with its own DTC search.
Both runs start in lock: the accumulator's RTL is preloaded with the state
that a locked run has just before its reference edge 0 (ge.cosim), vctrl and
the pump's dummy node sit at the locked voltage, and the first reference
edge is placed by an alignment run against the divider's first whole count.
- check: every analog block on transistors, ten reference cycles at the
  final channel, the divider preset to a state of the locked count; the
  reference is displaced by +500 ps from edge 1 and by -500 ps from edge 6,
  so that cycles of both signs exceed the 60 ps from
  which a correction is judged; the divider's count against the
  accumulator's words, the sign of each correction, and power.
- settle: the oscillator and divider as models fitted at this corner
  (d_osc on the measured tuning curve, a counting divider with the clk_out
  to div delay of the band search's last oscillator run, ge_vco's control
  path on transistors as the load on vctrl); DTC, PFD, pump, filter, bias
  and the logic's buffers on transistors. The loop starts as locked at the
  starting channel (N 0.2 below: its vctrl, in phase) and counts the final
  channel from its first cycle, a frequency step at t = 0; it runs
  SETTLE_SPAN. The sampled model runs the same step from the run's own
  first error (model_error_pct); lock is read over the last 32 cycles, and
  the run fails unless their mean error is within 10 ps of the 32 cycles'
  before (settled). The pump current is the logic's rule (ge_icp) on K_vco
  counted as the logic counts it. The two runs go side by side.
- whole (make target): the settle run with every block on transistors.
The accumulator runs as RTL in d_cosim (Icarus) in every run. --behavioural
swaps bias, DTC, PFD, pump and filter for the stand-ins of
benches/behavioural (development only).
"""
import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ge import (cosim, dtc_char, loop_measure, lpf_char, measure, pump_bias, spice,  # noqa: E402
                vco_char, vctrl_load)
from model import ge_model, icp_table  # noqa: E402
from ge.spice import Corner, SimError  # noqa: E402

# ---------------------------------------------------------------- run plan
F_REF = 50e6
CHANNEL = 990e6              # the specification's lock channel, N = 19.8
CHANNELS = (600e6, 1000e6)
AMPLITUDE = 0.4
AMPLITUDES = (0.3, 0.5)
N_STEP = 0.2                 # the settling run's frequency step, in N
T_STEP = 0.15e-6             # timing run: the accumulator's step
SETTLE_LEAD = 0.0            # the settling run starts in phase at the starting channel
SETTLE_SPAN = 5.0e-6         # 6 us runs at the rule's icp with ge_vco's input on vctrl settled
                             # (32-cycle mean within 10 ps of the window before, to the end)
                             # 3.18, 3.90 and 2.40 us after the first edge at tt, ss_hot and
                             # ff_cold; stopped at 5.0 us they read -0.3, -1.4, -3.1 ps of drift
SETTLED_PS = 10.0            # lock window's mean error against the window before it
CHECK_CYCLES = 10
DISPLACE = 500e-12           # check run: reference displaced +500 ps, then -500 ps; the
                             # crystal's start moves the edges after the aligned one by
                             # up to about 220 ps (+300 ps netted -80 ps by edge 5)
DISPLACE_EDGES = (1, 6)
LEAST_JUDGED = 3             # judged cycles of each sign the check run must show
KVCO_PSEL = (0, 2)           # ge_band counts K_vco at the vpre taps of psel 0 and 2
                             # (13/36 and 21/36 of VDD: 0.65 and 1.05 V at 1.8 V)
KVCO_WINDOW = 2 ** 8         # ge_band's K_vco window, reference cycles, divider at modulus 16
PSEL_CODE = 1                # vpre 0.85 V
C1, C2 = 17.7e-12, 1.37e-12   # ge_lpf, for the charge of each correction


class Plan:
    """Channel and crystal amplitude of a loop run, and the two ratios that follow."""

    def __init__(self, channel=CHANNEL, amplitude=AMPLITUDE):
        if not CHANNELS[0] <= channel <= CHANNELS[1]:
            raise SimError(f"channel {channel / 1e6:g} MHz is outside 600 to 1000 MHz")
        if not AMPLITUDES[0] <= amplitude <= AMPLITUDES[1]:
            raise SimError(f"amplitude {amplitude:g} V is outside 0.3 to 0.5 V peak")
        self.channel, self.amplitude = channel, amplitude
        self.n_final = channel / F_REF
        # the step comes from below unless that leaves the accumulator's range
        below = self.n_final - N_STEP
        self.n_start = below if below >= 12.0 else self.n_final + N_STEP
        # the alignment's hold covers the divider's first edges: the model counts
        # down from 0 (32 periods), the transistor divider's power-up count is shorter
        self.hold = 36.0 / channel + 3e-9


BLOCKS = ("bias", "dtc", "pfd", "cp", "lpf", "vco", "obuf", "div", "dcm")
MODELLED = ("vco", "obuf", "div", "dcm")
BEHAVIOURAL = ROOT / "benches" / "behavioural" / "ge_behavioural.spice"

SHELLS = {
    "ge_obuf": ".subckt ge_obuf VDD VSS inp inn clk_out\n.ends ge_obuf",
    "ge_div": ".subckt ge_div VDD VSS clk mod4 mod3 mod2 mod1 mod0 div\n"
              "* the settling run's divider counts in the logic's d_cosim\n"
              "Cmod mod0 VSS 2f\n.ends ge_div",
    "ge_dcm": ".subckt ge_dcm VDD VSS clk_in sel5 sel4 sel3 sel2 sel1 sel0 cclk cmp\n"
              "Rcmp cmp VSS 1meg\n.ends ge_dcm",
}


def vco_shell(settings):
    """ge_vco as the settling run has it: d_osc stands in for the ring (oscillator_model),
    and ge_vco's own control path on transistors loads vctrl (its input gate, 0.3 to
    0.6 pF) and ib; a resistor stands in for the ring's load on vring at the lock point."""
    return f""".subckt ge_vco VDD VSS vctrl ib band3 band2 band1 band0 outp outn
* the settling run's oscillator is d_osc on vctrl; the V-to-I and header are ge_vco's
XCTRL VDD VSS vctrl ib vring ge_vco_ctrl
* ring supply decoupling, as in ge_vco
XCR vring VSS sky130_fd_pr__cap_mim_m3_1 w=16 l=16
* the ring's load: vring over the ring supply's current at the lock point (oscillator run)
Rring vring VSS {settings["ring_load"]:.5g}
.ends ge_vco"""


def pump_off_cells(text):
    """Development only (the pump held off): ge_cp with its two steering switches'
    drains moved from vctrl to a node of their own, so no pump charge reaches
    the filter; written into the run's copy of the cells, never into ip/."""
    lines, moved = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("XMsu", "XMsd") and words[1] == "vctrl":
            words[1] = "nopump"
            line, moved = " ".join(words), moved + 1
        elif line.strip().lower().startswith(".ends"):
            lines += ["* development: the pump's output off vctrl",
                      "Cnopump nopump VSS 10p", "Rnopump nopump vdum 1meg"]
        lines.append(line)
    if moved != 2:
        raise SimError(f"pump off: {moved} steering switches on vctrl in ge_cp, not 2")
    return "\n".join(lines)


def log(text):
    print(text, file=sys.stderr, flush=True)


def bits(value, width):
    return [(value >> i) & 1 for i in range(width - 1, -1, -1)]


# ---------------------------------------------------------------- netlist
def subckt_blocks(text):
    """Split a netlist into {name: text of its .subckt ... .ends}."""
    blocks, name, lines = {}, None, []
    for line in text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name, lines = line.split()[1], [line]
            continue
        if name is not None:
            lines.append(line)
            if low.startswith(".ends"):
                blocks[name] = "\n".join(lines)
                name = None
    return blocks


# the logic's buffers whose only load is a block that the run replaces by a
# model; the model takes the word from the logic (mod) or has it built in (band)
MODEL_INPUTS = {"vco": ["band3", "band2", "band1", "band0"],
                "div": ["mod4", "mod3", "mod2", "mod1", "mod0"],
                "dcm": ["sel5", "sel4", "sel3", "sel2", "sel1", "sel0", "cclk"]}


def strip_model_inputs(pll, modelled):
    """ge_pll without the kit buffers (and their wire estimates) that feed only models."""
    nets = {net for block in modelled for net in MODEL_INPUTS.get(block, ())}
    if not nets:
        return pll
    kept, dropped = [], set()
    for line in pll.splitlines():
        words = line.split()
        name = words[0] if words else ""
        if name.startswith("Xb_") and name[3:] in nets:
            dropped.add(name[3:])
            continue
        if name.startswith("Cw_") and name[3:] in nets:
            continue
        kept.append(line)
    if dropped != nets:
        raise SimError(f"ge_pll has no buffer for {sorted(nets - dropped)}")
    return "\n".join(kept) + "\n"


def loop_netlist(corner, modelled, behavioural, name, settings=None):
    """The corner's cells, the modelled blocks as shells, stand-ins where asked, and ge_pll.

    settings["ring_load"] sizes the oscillator shell's ring load; settings["pump_off"]
    (development) takes the pump's output off vctrl."""
    settings = settings or {}
    cells = subckt_blocks(Path(corner.netlist).read_text())
    for block in modelled:
        cells[f"ge_{block}"] = (vco_shell(settings) if block == "vco"
                                else SHELLS[f"ge_{block}"])
    if settings.get("pump_off"):
        cells["ge_cp"] = pump_off_cells(cells["ge_cp"])
    if behavioural:
        stand_ins = subckt_blocks(BEHAVIOURAL.read_text())
        for block in behavioural:
            if block not in modelled:
                cells[f"ge_{block}"] = stand_ins[f"ge_{block}"]
    missing = [f"ge_{b}" for b in BLOCKS if f"ge_{b}" not in cells]
    if missing:
        raise SimError(f"cells missing from the netlist: {missing}")
    pll = strip_model_inputs((ROOT / "ip" / "ge_pll.spice").read_text(), modelled)
    path = corner.folder / f"{name}_cells.spice"
    path.write_text("\n\n".join(cells.values()) + "\n\n" + pll)
    return path


# ---------------------------------------------------------------- stimulus
def static_logic(settings):
    """DC levels on the logic's static outputs; ge_pll buffers them."""
    words = [("pd", 0, 1), ("psel", settings["psel"], 2), ("rng", settings["rng"], 1),
             ("trim", settings["trim"], 8), ("icp", settings["icp"], 3), ("ofs", 0, 7),
             ("band", settings["band"], 4), ("sel", 32, 6), ("cclk", 0, 1)]
    lines = ["* static logic outputs"]
    for word, value, width in words:
        for index, bit in zip(range(width - 1, -1, -1), bits(value, width)):
            name = word if width == 1 else f"{word}{index}"
            lines.append(f"Vl_{name} l_{name} 0 {'{vdd}' if bit else '0'}")
    lines.append("Vl_hold l_hold 0 0")
    return "\n".join(lines)


def bus(name, width):
    return [f"{name}{i}" for i in range(width - 1, -1, -1)]


WORDS = bus("mod", 5) + bus("th", 7) + bus("bin", 4)
PORTS = " ".join(["VDDA", "VDDD", "0", "xin", "l_pd", "l_psel1", "l_psel0", "l_rst", "l_rng"]
                 + [f"l_{n}" for n in bus("th", 7) + bus("bin", 4) + bus("trim", 8)
                    + bus("icp", 3) + bus("ofs", 7)] + ["l_hold"]
                 + [f"l_{n}" for n in bus("band", 4) + bus("mod", 5) + bus("sel", 6)]
                 + ["l_cclk", "clk_out", "clk_ref", "clk_div", "sign", "cmp"])
PROBES = ["v(xpll.ref_dtc)", "v(xpll.div)", "v(clk_out)", "v(xpll.vctrl)", "v(xpll.xlpf.x)",
          "i(vdda)", "v(modword4)", "v(modword3)", "v(modword2)", "v(modword1)", "v(modword0)"]
MOD_WORD = bus("v(modword", 5)


def probes(settings):
    """PROBES, and the pump's dummy node where the pump is on transistors."""
    return PROBES + ([] if "cp" in settings.get("behavioural", ()) else ["v(xpll.xcp.vdum)"])


def mod_word(settings):
    """Where the modulus word is read: at ge_div's inputs, or at the logic's outputs
    where the divider is a model and its input buffers are left out."""
    nets = [f"l_{n}" if "div" in settings.get("modelled", ()) else f"xpll.{n}"
            for n in bus("mod", 5)]
    return "\n".join(f"Bmodword{i} modword{i} 0 V = v({net})"
                     for i, net in zip(range(4, -1, -1), nets))


def oscillator_model(settings):
    """d_osc on vctrl with the band's measured tuning curve, standing in for ring and buffer."""
    cntl = " ".join(f"{v:.4f}" for v in settings["curve_v"])
    freq = " ".join(f"{f:.6e}" for f in settings["curve_f"])
    return f"""* ---------------------------------------------------------------- oscillator model
* ring and buffer as d_osc on the band's tuning curve measured at this corner
Aosc xpll.vctrl d_vco ring
.model ring d_osc cntl_array=[{cntl}] freq_array=[{freq}] duty_cycle=0.5
+ init_phase=0 rise_delay=1p fall_delay=1p
Rclk clk_out 0 1meg
"""


def divider_model(settings):
    """A counting divider of XSPICE gates on the model oscillator's clock.

    A down-counter loads the modulus word at terminal count, so a word launched
    during cycle j sets cycle j+1, as ge_div does; its output flop carries the
    clock-to-output delay measured on the transistor divider. The gates, unlike
    d_cosim, can take back events when ngspice rejects a time step.
    """
    delay = f"{settings['div_delay']:.4g}"
    lines = ["* ---------------------------------------------------------------- divider model",
             "Ahigh [VDDA] [d_one] tobits",
             "Atc [dq0 dn1 dn2 dn3 dn4] d_tc gate_and",
             "Antc d_tc d_ntc gate_not"]
    borrow = "d_one"
    for i in range(5):
        lines += [f"Ainv{i} dq{i} dn{i} gate_not",
                  f"Asub{i} [dq{i} {borrow}] dd{i} gate_xor",
                  f"Aborrow{i} [dn{i} {borrow}] db{i + 1} gate_and",
                  f"Aload{i} [d_tc d_l_mod{i}] dl{i} gate_and",
                  f"Akeep{i} [d_ntc dd{i}] dk{i} gate_and",
                  f"Anext{i} [dl{i} dk{i}] dx{i} gate_or",
                  f"Aq{i} dx{i} d_vco d_zero d_zero dq{i} dqb{i} count"]
        borrow = f"db{i + 1}"
    lines += ["Alow [0] [d_zero] tobits",
              "Aout d_tc d_vco d_zero d_zero d_div d_divb divout",
              "Adiv [d_div] [xpll.div] toanalog",
              ".model gate_and d_and rise_delay=1p fall_delay=1p",
              ".model gate_or d_or rise_delay=1p fall_delay=1p",
              ".model gate_xor d_xor rise_delay=1p fall_delay=1p",
              ".model gate_not d_inverter rise_delay=1p fall_delay=1p",
              ".model count d_dff clk_delay=1p rise_delay=1p fall_delay=1p ic=0",
              f".model divout d_dff clk_delay=1p rise_delay={delay} fall_delay={delay} ic=0"]
    return "\n".join(lines) + "\n"


def logic(folder, settings, modelled, n_a, n_b, t_step):
    """The accumulator in d_cosim, preloaded to continue a locked run at N = n_a;
    with the divider modelled, its words also feed the model."""
    residue, mod, code = cosim.preload_state(n_a)
    vvp = cosim.build(folder, n_a, n_b, params={"PRELOAD": 1, "RESIDUE0": residue,
                                                "MOD0": mod, "CODE0": code})
    outputs = [f"l_{n}" for n in WORDS]
    dig_out = [f"d_{n}" for n in outputs]
    text = f"""* ---------------------------------------------------------------- logic (d_cosim)
* preloaded, so it runs from t = 0; rstn stays high
Vrstn rstn_a 0 {{vdd}}
Vstep step_a 0 PWL(0 0 {t_step:.6e} 0 {t_step + 50e-12:.6e} {{vdd}})
* adc_bridge samples at time steps, so the clock it passes on can move by one step
Alin [clk_ref rstn_a step_a] [d_clk d_rstn d_step] tobits
Alogic [d_clk d_rstn d_step] [{" ".join(dig_out)}] logic
Alout [{" ".join(dig_out)}] [{" ".join(outputs)}] toanalog
.model tobits adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10p
.model toanalog dac_bridge out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p
"""
    if "div" in modelled:
        text += divider_model(settings)
    return text


SOC_LOAD = """* SoC clock load
Xsoc clk_out 0 0 VDDD VDDD soc sky130_fd_sc_hd__clkbuf_16
Csoc soc 0 100f
"""

# the ring starts from one side, clk_out low (the TSPC divider has no DC
# path with its clock high), the buffer's duty loop at mid-supply
RING_START = (".ic v(xpll.outp)=0 v(xpll.outn)={vdd} v(xpll.xobuf.vavg)={vdd/2}"
              " v(xpll.xobuf.vtrim)={vdd/2}")


def dtc_start(code, trim, rng):
    """The DTC's code, trim and range latches at t = 0, as a locked run has them.

    The DTC's reset would load code 64 with trim 128 in range 0, and its first
    edge would then move by the difference from the locked trim (about 160 ps
    at tt); each latch's held node q and its inverse qn are set instead.
    """
    if not (0 <= code <= 127 and 0 <= trim <= 255 and rng in (0, 1)):
        raise SimError(f"no DTC state for code {code}, trim {trim}, range {rng}")
    latches = [(f"thq{i}", f"thn{i}", (((1 << (code >> 4)) - 1) >> i) & 1) for i in range(7)]
    latches += [(f"binq{i}", f"binn{i}", (code >> i) & 1) for i in range(4)]
    latches += [(f"trq{i}", f"trn{i}", (trim >> i) & 1) for i in range(8)]
    latches.append(("rngq", "rngn", rng))
    nodes = []
    for q, qn, bit in latches:
        nodes += [f"v(xpll.xdtc.{q})={'{vdd}' if bit else 0}",
                  f"v(xpll.xdtc.{qn})={0 if bit else '{vdd}'}"]
    return "\n".join(".ic " + " ".join(nodes[i:i + 6]) for i in range(0, len(nodes), 6))


# The PFD's state at t = 0. Each of ge_pfd's flops holds its state (set: y low, clear: y
# high; x high and its keeper's xb low in both) until the reset, whatever its clock does,
# so the solver would settle either; both are set, and y's keeper (yk) follows y. "idle":
# both flops clear (y and x high). "up": the up flop set (yu low, x high), so that the
# transistor divider's power-up edge clears it instead of leaving dn on until the first
# reference edge.
def pfd_start(state):
    if state not in ("idle", "up"):
        raise SimError(f"unknown PFD start state {state!r}")
    sets = {"u": state == "up", "d": False}
    return " ".join([".ic"] + [f"v(xpll.xpfd.xf{f}.x)={{vdd}} v(xpll.xpfd.xf{f}.xb)=0 "
                               f"v(xpll.xpfd.y{f})={0 if q else '{vdd}'}"
                               for f, q in sets.items()])


def crystal(amplitude, start, shifts=()):
    """The crystal oscillator's 50 MHz sine behind its 500 Ohm output.

    It is held at start[1] degrees until start[0], so that the first
    reference edge is the aligned one. shifts, (time, delay) pairs, move the
    sine's phase later by the delay from that time on (ramped over 6 ns in the
    trough, away from any crossing).
    """
    t0, phase = start
    points = [(0.0, 0.0)]
    for when, delay in shifts:
        points += [(when, points[-1][1]), (when + 6e-9, delay)]
    pwl = " ".join(f"{when:.6g} {delay * 1e9:.6g}" for when, delay in points)
    rad = np.radians(phase)
    return f"""* ---------------------------------------------------------------- crystal
* 50 MHz sine through the crystal oscillator's 500 Ohm output; vshift is its
* phase delay in ns
Vshift vshift 0 PWL({pwl})
Bxo xo 0 V = {amplitude:g} * sin({rad:.6f} + 2 * pi * {F_REF:g} * max(time - {t0:.6g} - v(vshift) * 1e-9, 0))
Rxo xo xin 500
"""


def loop_body(settings, logic_text, tstop, start, max_step, shifts=()):
    vc = settings["vctrl"]
    ics = [f"v(xpll.vctrl)={vc:.5f}", f"v(xpll.xlpf.x)={vc:.5f}"]
    if "cp" not in settings.get("behavioural", ()):
        ics.append(f"v(xpll.xcp.vdum)={vc:.5f}")
    state = "\n".join([
        "" if "pfd" in settings.get("behavioural", ()) else
        pfd_start(settings.get("pfd_start", "idle")),
        "" if "dtc" in settings.get("behavioural", ()) else
        dtc_start(cosim.CODE_RESET, settings["trim"], settings["rng"]),
        "" if "vco" in settings.get("modelled", ()) else RING_START])
    saved = " ".join(probes(settings))
    return f"""
* ---------------------------------------------------------------- supplies
Vdda VDDA 0 {{vdd}}
Vddd VDDD 0 {{vdd}}

{crystal(settings["amplitude"], start, shifts)}
* ---------------------------------------------------------------- the IP
Xpll {PORTS} ge_pll

{"" if "vco" in settings.get("modelled", ()) else SOC_LOAD}
{static_logic(settings)}

* DTC reset held off: its latches start with the locked code and trim
Vl_rst l_rst 0 0

{logic_text}
* probes of the modulus word (measurement only, no load)
{mod_word(settings)}

* ---------------------------------------------------------------- preset
* locked vctrl on both filter nodes and on the pump's dummy branch
.ic {" ".join(ics)}
{state}
.option method=trap rshunt=1e12
.tran 10p {tstop:g} 0 {max_step:g}
.control
save {saved}
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt {" ".join(probes(settings))}
.endc
"""


# ---------------------------------------------------------------- characterisation
def find_trim(corner, plan):
    """DTC trim and range whose full scale spans 127/128 of the final channel's period."""
    found = dtc_char.find_trim(corner, (127 / 128) / plan.channel, plan.amplitude,
                               folder=corner.folder / "dtc")
    log(f"loop: trim search: trim {found['trim']}, range {found['rng']}, full scale "
        f"{found['full_scale_s'] * 1e9:.4f} ns")
    return found["trim"], found["rng"]


LOCK_TOLERANCE = 1e-4        # ring frequency at the check run's preset: 2 ps of drift a cycle


def lock_vctrl(corner, band, f_target, v_start, kvco, folder):
    """vctrl at which the transistor ring gives f_target within LOCK_TOLERANCE
    (vco_char.vctrl_search: single oscillator runs from DC, secant steps).
    Returns the measured rows, the last one within tolerance."""
    return vco_char.vctrl_search(corner, band, f_target, v_start, kvco, folder, LOCK_TOLERANCE,
                                 progress=lambda text: log(f"loop: lock search: {text}"))


POINT_SPACING = 5e-3         # closer tuning points would turn measurement noise into slope
CONTRADICTION = 0.05         # a point further off the curve than this is a measuring fault


def with_points(curve_v, curve_f, points):
    """The tuning curve with measured (vctrl, freq) points added in order.

    A point replaces any earlier one within POINT_SPACING of it and any that
    it contradicts (a lower vctrl at the same or a higher frequency, or a
    higher vctrl at the same or a lower one): the later points are single runs
    from DC, read over longer windows. A contradiction of more than
    CONTRADICTION of the frequency is a fault, not a correction.
    """
    merged = dict(zip(curve_v, curve_f))
    for v_new, f_new in points:
        kept = {}
        for v, f in merged.items():
            close = abs(v - v_new) < POINT_SPACING
            against = (v < v_new and f >= f_new) or (v > v_new and f <= f_new)
            if against and not close:
                if abs(f / f_new - 1) > CONTRADICTION:
                    raise SimError(f"measured tuning point {f_new / 1e6:.2f} MHz at "
                                   f"{v_new:.4f} V contradicts {f / 1e6:.2f} MHz at "
                                   f"{v:.4f} V by more than {CONTRADICTION:.0%}")
                log(f"loop: tuning point {f / 1e6:.2f} MHz at {v:.4f} V replaced by "
                    f"{f_new / 1e6:.2f} MHz at {v_new:.4f} V")
            if not (close or against):
                kept[v] = f
        merged = {**kept, v_new: f_new}
    v = sorted(merged)
    f = [merged[x] for x in v]
    if len(v) < 2 or np.any(np.diff(f) <= 0):
        raise SimError("measured tuning points do not rise with vctrl")
    return [float(x) for x in v], [float(x) for x in f]


def kvco_counted(f_low, f_high, f_ref=F_REF, window=KVCO_WINDOW):
    """K_vco as ge_band counts it: clk_div at modulus 16 over `window` reference
    cycles at the vpre tap of psel 2 less that at psel 0; one count is
    16 f_ref / (window x 0.4 V) (7.8125 MHz/V), the logic's scale whatever the
    taps' real span (icp_table.KVCO_SPAN_V). Returns (count, K_vco in Hz/V)."""
    per_count = 16 * f_ref / window
    count = int(np.floor(f_high / per_count)) - int(np.floor(f_low / per_count))
    return count, count * per_count / icp_table.KVCO_SPAN_V


AC_FREQ = vctrl_load.LOOP_FREQ   # input capacitance read at the loop's bandwidth
SHELL_CAP_TOLERANCE = 0.10   # the shell's load on vctrl against ge_vco's own
VCTRL_AC_SECONDS = 300       # ge_vco's .ac takes seconds; an operating point that does not
                             # end (the sparse solver's at ss_hot, band 1, 1.0941 V) fails the bench


def vctrl_capacitance(corner, settings, folder):
    """Capacitance that ge_vco's control path puts on vctrl at the lock point (farads).

    An .ac run of the settling run's oscillator shell (ge_vco_ctrl, the ring's
    decoupling and its load) at the locked vctrl, ge_bias feeding ib: the
    imaginary part of vctrl's admittance at AC_FREQ over 2 pi f.
    """
    shell = vco_shell(settings).replace(".subckt ge_vco ", ".subckt ge_vco_shell ") \
        .replace(".ends ge_vco", ".ends ge_vco_shell")
    body = "\n".join([
        "VDDL VDDL 0 {vdd}",
        *vco_char.bias(corner),
        shell,
        f"Vct vctrl 0 DC {settings['vctrl_final']:.5f} AC 1",
        "XV VDDL 0 vctrl ib 0 0 0 0 outp outn ge_vco_shell",
        "Rop outp 0 1meg", "Ron outn 0 1meg",
        f".ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
        ".control", "run",
        "let cin0 = -imag(i(vct)) / (2 * pi * real(frequency))", "print cin0", ".endc"])
    got = spice.run(spice.deck("gilded-edge loop: ge_vco's input on vctrl", corner, body),
                    folder, "vctrl_ac")
    if "cin0" not in got:
        raise SimError("vctrl .ac run printed no capacitance")
    return float(got["cin0"])


def find_settings(corner, plan, behavioural):
    """Band, tuning curve, K_vco and icp, DTC trim and filter from the bench's own runs.

    The band search runs at the starting channel; its band's K_vco is counted
    as ge_band counts it (single runs at the vpre taps of psel 0 and 2, as
    ge_bias sets them at the corner) and icp is the logic's rule
    (ge_model.icp_code_for, as ge_icp) at the N of that search. The pump's
    currents are icp_table's units of ge_bias's ib_cp at the corner (one .op
    run, ge.pump_bias). The locked vctrl of the final channel is found on the
    transistor ring; every point measured joins the tuning curve.
    """
    settings = {"psel": PSEL_CODE, "trim": 128, "rng": 0, "amplitude": plan.amplitude}
    start = time.time()
    osc = corner.folder / "osc"
    settings["ib_cp"], taps = pump_bias.pump_bias(corner, pump_bias.corner_res(corner))
    log(f"loop: ge_bias: ib_cp {settings['ib_cp'] * 1e6:.3f} uA, vpre taps "
        + ", ".join(f"{v:.4f}" for v in taps) + " V (.op)")

    def kvco_point(v):
        freq = vco_char.point(corner, found["band"], v, osc)
        log(f"loop: K_vco count: band {found['band']} at {v:.2f} V: {freq / 1e6:.2f} MHz")
        return v, freq

    with ThreadPoolExecutor(max_workers=3) as pool:
        band_search = pool.submit(vco_char.find_band, corner, plan.n_start * F_REF, folder=osc,
                                  progress=lambda text: log(f"loop: {text}"))
        trim_search = None if "dtc" in behavioural else pool.submit(find_trim, corner, plan)
        filter_values = pool.submit(lpf_char.filter_values, corner)
        settings["filter"] = filter_values.result()
        log("loop: filter .ac: " + ", ".join(f"{k} {v:.4g}"
                                             for k, v in settings["filter"].items()))
        found = band_search.result()
        log(f"loop: band search: band {found['band']}, {found['freq'] / 1e6:.2f} MHz at "
            f"{found['vctrl']:.4f} V")
        kvco_runs = [pool.submit(kvco_point, taps[k]) for k in KVCO_PSEL]
        # the search's own check point sits near the channel: the estimate from it
        estimate = vco_char.vctrl_for(plan.channel, *with_points(
            found["curve_v"], found["curve_f"], [(found["vctrl"], found["freq"])]))
        final = lock_vctrl(corner, found["band"], plan.channel, estimate,
                           found["kvco_hz_per_v"], osc)
        kvco_points = [run.result() for run in kvco_runs]
        if trim_search is not None:
            settings["trim"], settings["rng"] = trim_search.result()
    count, kvco = kvco_counted(kvco_points[0][1], kvco_points[1][1])
    if count <= 0:
        raise SimError(f"K_vco count {count}: the band does not rise from "
                       f"{kvco_points[0][0]:.3f} to {kvco_points[1][0]:.3f} V")
    chord = (kvco_points[1][1] - kvco_points[0][1]) / (kvco_points[1][0] - kvco_points[0][0])
    settings["icp"] = ge_model.icp_code_for(plan.n_start, kvco)
    log(f"loop: K_vco count {count}: {kvco / 1e6:.2f} MHz/V (chord {chord / 1e6:.2f}); icp code "
        f"{settings['icp']} ({icp_table.pump_amps(settings['ib_cp'])[settings['icp']] * 1e6:.2f} "
        f"uA) at N {plan.n_start:g}, "
        f"code {ge_model.icp_code_for(plan.n_final, kvco)} at N {plan.n_final:g}")
    curve_v, curve_f = with_points(found["curve_v"], found["curve_f"],
                                   [(found["vctrl"], found["freq"])] + kvco_points
                                   + [(row["vctrl"], row["freq"]) for row in final])
    lock = final[-1]
    settings.update(band=found["band"], vctrl=vco_char.vctrl_for(plan.n_start * F_REF, curve_v,
                                                                 curve_f),
                    curve_v=curve_v, curve_f=curve_f, div_delay=found["div_delay"],
                    vctrl_final=lock["vctrl"], kvco_count=count, kvco_hz_per_v=kvco,
                    ring_load=lock["vring"] / (lock["p_vco"] / corner.vdd))
    # ge_vco's own input (ring, buffer and loads at the band) for the model's C2, and the
    # oscillator shell's, which must carry the same load on vctrl
    settings["vctrl_cap"] = vctrl_load.input_capacitance(corner, found["band"],
                                                         settings["vctrl_final"],
                                                         corner.folder / "vctrl_load",
                                                         timeout=VCTRL_AC_SECONDS)
    shell_cap = vctrl_capacitance(corner, settings, corner.folder / "vctrl_ac")
    log(f"loop: ge_vco's input on vctrl {settings['vctrl_cap'] * 1e12:.3f} pF, the oscillator "
        f"shell's {shell_cap * 1e12:.3f} pF at {settings['vctrl_final']:.4f} V (.ac at "
        f"{AC_FREQ / 1e6:g} MHz); ring load {settings['ring_load']:.0f} Ohm")
    if abs(shell_cap / settings["vctrl_cap"] - 1) > SHELL_CAP_TOLERANCE:
        raise SimError(f"the oscillator shell puts {shell_cap * 1e12:.3f} pF on vctrl, ge_vco "
                       f"{settings['vctrl_cap'] * 1e12:.3f} pF")
    log(f"loop: settings {settings} in {time.time() - start:.0f} s")
    return settings


def max_step(settings):
    """20 ps (50 a cycle) with the ring on transistors; 200 ps with the oscillator model."""
    return 200e-12 if "vco" in settings.get("modelled", ()) else 20e-12


# ---------------------------------------------------------------- alignment
START_PHASE = -2.0       # held 14 mV under the mean: the slicer is low, the coupling nearly settled
RISE = -START_PHASE / 360.0 / F_REF    # from the sine's start to its rising crossing


def align_phase(wave, vdd, lead, name, hold, power_up=0):
    """Sine start that puts the first reference edge `lead` ahead of a divider edge.

    The alignment run holds the sine just under its mean (START_PHASE) until
    `hold`, so the divider's first edges come before any reference edge, the
    DTC's input coupling sits where the main run will have it, and the first
    reference edge, just after the hold, gives the DTC's latency. The first
    `power_up` divider edges are left out: the transistor divider's first edge
    and count follow its state at DC, not a whole modulus.
    """
    t = wave["time"]
    ref = measure.crossings(t, wave["v(xpll.ref_dtc)"], vdd / 2, "rise")
    div = measure.crossings(t, wave["v(xpll.div)"], vdd / 2, "rise")
    ref, div = ref[ref > hold], div[div < hold][power_up:]
    if ref.size == 0 or div.size == 0:
        raise SimError(f"{name} alignment: no reference edge after the start or no divider edge")
    latency = ref[0] - (hold + RISE)
    candidates = div[div - lead - latency - RISE >= 0.0]
    if candidates.size == 0:
        raise SimError(f"{name} alignment: no divider edge late enough")
    if candidates[0] != div[0]:
        log(f"loop: {name}: first divider edge too early; the next one is paired")
    start = candidates[0] - lead - latency - RISE
    log(f"loop: {name}: DTC latency {latency * 1e9:.3f} ns, divider edge "
        f"{candidates[0] * 1e9:.3f} ns, sine start {start * 1e9:.3f} ns")
    return (start, START_PHASE)


class Run:
    """One loop run: its netlist, logic, alignment run and main run."""

    def __init__(self, corner, plan, settings, name, modelled, behavioural, n_a, n_b, t_step,
                 lead):
        self.corner, self.plan, self.name = corner, plan, name
        self.lead, self.hold = lead, plan.hold
        self.settings = dict(settings, modelled=modelled, behavioural=behavioural)
        self.netlist = loop_netlist(corner, modelled, behavioural, name, self.settings)
        self.folder = corner.folder / name
        self.logic = logic(self.folder, self.settings, modelled, n_a, n_b, t_step)
        if "vco" in modelled:
            self.logic += oscillator_model(self.settings)

    def _run(self, title, tstop, sine, folder, name, shifts=(), settings=None):
        body = loop_body(settings or self.settings, self.logic, tstop, sine,
                         max_step(self.settings), shifts)
        text = spice.deck(f"gilded-edge loop: {title}", self.corner, body, netlist=self.netlist)
        spice.run(text, folder, name)
        return spice.read_wrdata(folder / "waves.txt")

    def align(self):
        """The alignment run; returns its waves and sets the sine's start."""
        folder = self.corner.folder / f"{self.name}_align"
        wave = self._run(f"alignment for the {self.name} run", self.hold + 4e-9,
                         (self.hold, START_PHASE), folder, "align")
        self.sine = align_phase(wave, self.corner.vdd, self.lead, self.name, self.hold)
        return wave

    def first_edge(self):
        """Time of the sine's first rising crossing in the main run."""
        return self.sine[0] + RISE

    def simulate(self, tstop, shifts=()):
        if not hasattr(self, "sine"):
            self.align()
        start = time.time()
        wave = self._run(f"{self.name} run", tstop, self.sine, self.folder, self.name, shifts)
        log(f"loop: {self.name} run {tstop * 1e6:.2f} us took {time.time() - start:.0f} s")
        return wave


# ---------------------------------------------------------------- divider preset
# ge_div's logic, cell by cell as ip/ge_div.spice has it (cell i: its output
# o_i, its modulus output m_i, its program bit p_i; cell 3 is in when p4 = ext):
#   o+ = !o & (m | !p | !modin)        m+ = !o & (!m | !p) & modin
# cell 0 clocked by clk, cell i by o_(i-1); modin is m_(i+1), cell 2's is m3
# when ext else 1, cell 3's is 1; load = !o1 & !o2 & !o3 & (!m2 | !p2) & (!m3 | !p3);
# div is load sampled at o0's rising edge, and the word register loads while
# o0 is high after the o0 edge at which load rose.
DIV_CELLS = 4


def divider_word(value):
    """Program bits (p0..p3, ext) of a modulus 8 to 31."""
    if not 8 <= value <= 31:
        raise SimError(f"ge_div counts 8 to 31, not {value}")
    return tuple((value >> i) & 1 for i in range(5))


def divider_load(state):
    """The load condition: o1 low while cells 2 and 3 wait."""
    o, m, p = state["o"], state["m"], state["p"]
    return int(not o[1] and not o[2] and not o[3] and not (m[2] and p[2])
               and not (m[3] and p[3]))


def divider_cell(state, i):
    """Cell i's two flops at its clock's rising edge; returns whether o_i rose."""
    o, m, p = state["o"], state["m"], state["p"]
    ext = p[4]
    if i == 3:
        modin = 1
    elif i == 2:
        modin = m[3] if ext else 1
    else:
        modin = m[i + 1]
    on = int(not o[i] and (m[i] or not p[i] or not modin) and (ext or i < 3))
    mn = int(not o[i] and (not m[i] or not p[i]) and modin and (ext or i < 3))
    rose = on and not o[i]
    o[i], m[i] = on, mn
    return rose


def divider_edge(state, word):
    """One rising edge of clk with `word` on the register's inputs; returns whether div rose."""
    if not divider_cell(state, 0):
        return False
    load = divider_load(state)            # the output flop samples before cell 1 moves
    rose = load and not state["div"]
    state["div"] = load
    for i in range(1, DIV_CELLS):
        if not divider_cell(state, i):
            break
    if divider_load(state) and not load:   # load rose at this o0 edge: the register opens
        state["p"] = list(divider_word(word))
    return bool(rose)


def divider_counts(state, words, edges):
    """clk edges between div's rising edges, word[j] on the register's inputs from div edge j."""
    marks, j = [], 0
    for k in range(edges):
        if divider_edge(state, words[min(j, len(words) - 1)]):
            marks.append(k)
            j += 1
    return list(np.diff(marks))


def divider_preset(ending, following, remaining):
    """ge_div's logic state, clk low, `remaining` clk rising edges before div rises.

    The count in progress is of the modulus `ending` (loaded just before the
    div edge that began it) and `following` is on the register's inputs, as the preloaded
    accumulator has it from t = 0. Every flop's clock (clk, o0, o1, o2) must
    be low there, so that each flop holds its state on its output node alone.
    The state is found by running the logic from rest through three counts of
    `ending`, the word then changing to `following` at a div edge.
    """
    state = {"o": [0] * DIV_CELLS, "m": [0] * DIV_CELLS, "p": list(divider_word(ending)),
             "div": 0}
    for _ in range(3):
        while not divider_edge(state, ending):
            pass
    history = []
    while True:
        history.append({key: list(value) if isinstance(value, list) else value
                        for key, value in state.items()})
        if divider_edge(state, following):
            break
    if not 1 <= remaining <= len(history):
        raise SimError(f"a count of {ending} has no point {remaining} clk edges before its end")
    preset = history[-remaining]
    if preset["o"][0] or preset["o"][1] or preset["o"][2]:
        raise SimError(f"{remaining} clk edges before the end of a count of {ending} a cell's "
                       "clock is high; no stored state")
    return preset



PRESET_EDGES = 6         # the preset lies at least this many clk edges before the count's end:
                         # the first divider edge after the DTC's latency (1.3 ns) and past
                         # the ring's first periods from RING_START
PRESET_HOLD = 3e-9       # the alignment's hold after the expected first divider edge


def preset_words(n_value):
    """(modulus of the count that ends at reference edge 0, the word on the bus from t = 0).

    The preloaded accumulator (cosim.preload_state) has launched MOD0, the
    modulus of the cycle from edge 0 to 1, and its residue two edges earlier
    sits in the middle of the reset code's bin; the count ending at edge 0 was
    launched one edge before and carried when that residue is below the fraction.
    """
    integer, fraction = cosim.fcw_words(n_value)
    _, following, code = cosim.preload_state(n_value)
    before = ((cosim.CODE_FULL - code) << cosim.CODE_SHIFT) + (1 << (cosim.CODE_SHIFT - 1))
    return integer + int(before < fraction), following


def divider_point(ending, following):
    """The preset nearest the count's end with every flop's clock low, PRESET_EDGES or more
    clk edges before it: (state, clk edges to div's rise)."""
    for remaining in range(PRESET_EDGES, 32):
        try:
            return divider_preset(ending, following, remaining), remaining
        except SimError:
            continue
    raise SimError(f"a count of {ending} has no preset with every clock low")


def divider_start(state):
    """.ic lines for ge_div's storage nodes in a preset state (clk, o0, o1 and o2 low).

    With its clock low a TSPC flop holds its state on qb alone; its first
    stage x is transparent (x = !f of the present inputs) and its tail's y
    is precharged. The output flop holds div_n and its y (sampled_n) is
    precharged, so the word register is closed; its latches hold p.
    """
    level = {0: "0", 1: "{vdd}"}
    nodes = []
    for i in range(DIV_CELLS):
        ahead = {key: list(value) if isinstance(value, list) else value
                 for key, value in state.items()}
        divider_cell(ahead, i)                      # f of each flop: its next state
        for flop, held, now, then in (("xo", "ob", state["o"][i], ahead["o"][i]),
                                      ("xm", "mb", state["m"][i], ahead["m"][i])):
            nodes += [f"v(xpll.xdiv.{held}{i})={level[1 - now]}",
                      f"v(xpll.xdiv.{flop}{i}.x)={level[1 - then]}",
                      f"v(xpll.xdiv.{flop}{i}.xt.y)={level[1]}"]
    nodes += [f"v(xpll.xdiv.div_n)={level[1 - state['div']]}",
              f"v(xpll.xdiv.xd.x)={level[1 - divider_load(state)]}",
              f"v(xpll.xdiv.sampled_n)={level[1]}"]
    nodes += [f"v(xpll.xdiv.xl{i}.s)={level[bit]}" for i, bit in enumerate(state["p"])]
    return "\n".join(".ic " + " ".join(nodes[i:i + 6]) for i in range(0, len(nodes), 6))


# ---------------------------------------------------------------- the runs
def displacements(first_crossing):
    """Phase shifts of the check run's sine: +DISPLACE from edge 1, -DISPLACE from edge 6.

    Each ramp sits between the falling crossing and the trough before its edge.
    """
    return [(first_crossing + (edge - 1) / F_REF + 11e-9, shift)
            for edge, shift in zip(DISPLACE_EDGES, (DISPLACE, -DISPLACE))]


def displaced(edges):
    """The displacement of each reference edge 0, 1, ... of the check run."""
    shift = np.zeros(edges)
    shift[DISPLACE_EDGES[0]:] = DISPLACE
    shift[DISPLACE_EDGES[1]:] = -DISPLACE
    return shift


def start_errors(ref_edges, errors, first):
    """Each judged reference edge's number from the first, its displacement, and its
    start error: the error net of the displacement (the start's drift and the loop's
    corrections since the first edge)."""
    edges = np.rint((np.asarray(ref_edges) - first) * F_REF).astype(int)
    shift = displaced(int(edges.max()) + 1)[edges]
    return edges, shift, np.asarray(errors) + shift


def check_figures(wave, vdd, preset_edges=None):
    """Count, correction sign and power of the check run, from its first reference edge.

    The first reference edge sits on the divider's first edge (the alignment),
    so the count check starts at the end of the preset count: every divider
    edge of the run is in it, the first whole count included. Each edge's
    start error is its error net of its displacement: what the run's start
    (the crystal's, the preset's) and the loop's own corrections leave.
    """
    t = wave["time"]
    ref = measure.crossings(t, wave["v(xpll.ref_dtc)"], vdd / 2, "rise")
    div = measure.crossings(t, wave["v(xpll.div)"], vdd / 2, "rise")
    if ref.size == 0 or div.size == 0:
        raise SimError("check run: no reference or no divider edge")
    if div[0] < ref[0] - 1e-9:
        raise SimError(f"check run: a divider edge at {div[0] * 1e9:.3f} ns comes before the "
                       f"first reference edge ({ref[0] * 1e9:.3f} ns): the first count is not "
                       "checked")
    ended = int(np.sum(measure.crossings(t, wave["v(clk_out)"], vdd / 2, "rise") < div[0]))
    if preset_edges is not None and ended != preset_edges:
        raise SimError(f"check run: the divider's first edge came after {ended} clk edges, "
                       f"not the preset's {preset_edges}")
    # from 3 ns before the first reference edge: its comparison is judged too
    keep = t >= ref[0] - 3e-9
    part = {name: values[keep] for name, values in wave.items()}
    t = part["time"]
    counts = loop_measure.count_check(t, part["v(clk_out)"], part["v(xpll.div)"],
                                      [part[n + ")"] for n in MOD_WORD], vdd)
    corrections = loop_measure.correction_check(t, part["v(xpll.ref_dtc)"], part["v(xpll.div)"],
                                                part["v(xpll.vctrl)"], part["v(xpll.xlpf.x)"],
                                                vdd, C1, C2)
    ref_edges = measure.crossings(t, part["v(xpll.ref_dtc)"], vdd / 2, "rise")
    power = measure.average_power(t, -part["i(vdda)"], vdd, ref_edges[-6], ref_edges[-1])
    errors = corrections["phase_errors"]
    edges, shift, start = start_errors(corrections["ref_edges"], errors, ref[0])
    log(f"loop: check run: first divider edge {div[0] * 1e9:.3f} ns after {ended} clk edges, "
        f"first reference edge {ref[0] * 1e9:.3f} ns")
    log("loop: check run counts: " + " ".join(f"{c:d}/{w:d}" for c, w in
                                              zip(counts["counts"], counts["words"])))
    for k, error, moved, left in zip(edges, errors, shift, start):
        log(f"loop: check run edge {k}: error {error * 1e12:+.0f} ps, displaced "
            f"{moved * 1e12:+.0f} ps, start error (net of the displacement) "
            f"{left * 1e12:+.0f} ps")
    log("loop: check run errors (ps): " + " ".join(f"{e * 1e12:.0f}" for e in errors))
    log("loop: check run charges (fC): "
        + " ".join(f"{q * 1e15:.1f}" for q in corrections["charge"]))
    return {"power_mw": power * 1e3, "count_errors": counts["errors"],
            "count_cycles": counts["cycles"], "correction_errors": corrections["errors"],
            "judged_lagging": corrections["lagging"], "judged_leading": corrections["leading"],
            "first_error_ps": float(errors[0] * 1e12), "last_error_ps": float(errors[-1] * 1e12),
            "first_div_ns": float(div[0] * 1e9)}


def check_setup(corner, plan, settings, behavioural):
    """The check run: ten reference cycles on transistors alone, started in lock.

    The band, trim and vctrl are the locked ones and the accumulator is
    preloaded; the DTC's latches hold the locked trim and code 64, the PFD is
    idle and the ring starts from RING_START with clk_out low. ge_div starts
    in the state that the count ending at reference edge 0 has PRESET_EDGES
    or more clk edges before its end (divider_point), so its first edge ends
    a whole count of the locked sequence. The alignment run then places the
    first reference edge on that edge, after which every count is whole.
    """
    locked = dict(settings, vctrl=settings["vctrl_final"])
    run = Run(corner, plan, locked, "check", (), behavioural, plan.n_final, plan.n_final, 1.0,
              0.0)
    ending, following = preset_words(plan.n_final)
    state, remaining = divider_point(ending, following)
    run.logic += ("* ---------------------------------------------------------------- divider\n"
                  f"* ge_div {remaining} clk edges before the end of a count of {ending}, "
                  f"{following} on its inputs\n" + divider_start(state) + "\n")
    # the first divider edge: the preset's clk edges (the first about half a period
    # after t = 0) and ge_div's delay; the alignment's hold runs PRESET_HOLD past it
    run.hold = (remaining - 0.5) / plan.channel + settings["div_delay"] + PRESET_HOLD
    run.preset_edges = remaining
    return run


def check_run(run):
    run.align()
    first = run.first_edge()
    wave = run.simulate(run.sine[0] + (CHECK_CYCLES + 0.6) / F_REF, displacements(first))
    figures = check_figures(wave, run.corner.vdd, run.preset_edges)
    for sign in ("lagging", "leading"):
        if figures[f"judged_{sign}"] < LEAST_JUDGED:
            raise SimError(f"check run: {figures[f'judged_{sign}']} judged cycles with the divider "
                           f"{sign}, fewer than {LEAST_JUDGED}")
    return figures


def settle_figures(wave, vdd, plan):
    """Lock figures over the settling run's last 32 cycles; fails unless it has settled.

    freq_error_ppm is printed first, so that it stands even where the phase
    cannot be read (a run that has not locked); the first edges' errors and
    the settling time are logged before any check.
    """
    t = wave["time"]
    words = [wave[n + ")"] for n in MOD_WORD]
    freq = loop_measure.lock_frequency(t, wave["v(xpll.ref_dtc)"], wave["v(xpll.div)"], words,
                                       vdd, plan.channel)
    print(f"freq_error_ppm = {freq['freq_error_ppm']:.6g}", flush=True)
    ref = measure.crossings(t, wave["v(xpll.ref_dtc)"], vdd / 2, "rise")
    div = measure.crossings(t, wave["v(xpll.div)"], vdd / 2, "rise")
    start = [float(e * 1e12) for e in measure.pair_edges(ref[:3], div)]
    log("loop: settling run's first reference edges' errors (ps, div - ref) "
        + " ".join(f"{e:.0f}" for e in start))
    try:
        settled = loop_measure.settling_time(ref, div, SETTLED_PS * 1e-12)
    except measure.MeasureError as exc:        # a short run: the drift check below fails it
        log(f"loop: settling run: no settling time ({exc})")
        settled = None
    settled_us = None if settled is None else float((settled - ref[0]) * 1e6)
    log("loop: settling run: " + (f"the 32-cycle mean error does not stay within {SETTLED_PS:g} "
                                  "ps of the window before" if settled is None else
                                  f"settled {settled_us:.2f} us after the first reference edge "
                                  f"(32-cycle mean within {SETTLED_PS:g} ps of the window "
                                  "before, to the end)"))
    figures = loop_measure.lock_figures(t, wave["v(xpll.ref_dtc)"], wave["v(xpll.div)"], words,
                                        -wave["i(vdda)"], vdd, plan.channel)
    figures.update(start_errors_ps=start, settled_us=settled_us)
    drift = loop_measure.settled_drift(ref, div) * 1e12
    figures["settle_drift_ps"] = drift
    if abs(drift) > SETTLED_PS:
        raise SimError(f"settle run: the lock window's mean error moved {drift:+.1f} ps from "
                       f"the 32 cycles before it (more than {SETTLED_PS:g}): not settled")
    return figures


def model_plant(settings, plan):
    """The sampled model's plant at this corner: the band's tuning curve, the filter
    with ge_vco's input capacitance beside C2, the pump's currents, an ideal DTC."""
    filt = dict(settings["filter"])
    filt["c2"] = filt["c2"] + settings.get("vctrl_cap", 0.0)
    return ge_model.Plant(
        bands={settings["band"]: (np.asarray(settings["curve_v"]),
                                  np.asarray(settings["curve_f"]))},
        dtc_delay=ge_model.ideal_dtc((127 / 128) / plan.channel),
        icp_amps=icp_table.pump_amps(settings["ib_cp"]),
        corner=settings.get("corner", ""), **filt)


def model_agreement(wave, vdd, plan, settings):
    """The sampled model on the settling run's frequency step, against the transistors' vctrl.

    The model takes this corner's tuning curve, filter values (C2 with ge_vco's
    input), pump current, DTC settings and the run's own start: the preset
    vctrl (the starting channel's) and the first reference edge's measured
    error; N is the final channel's from the first cycle, in both. Both series are vctrl averaged over each
    reference cycle from the first reference edge; the excursion is from the
    preset vctrl to the last 32 cycles' mean.
    """
    t = wave["time"]
    ref = measure.crossings(t, wave["v(xpll.ref_dtc)"], vdd / 2, "rise")
    div = measure.crossings(t, wave["v(xpll.div)"], vdd / 2, "rise")
    if ref.size < 2:
        raise SimError("settling run: too few reference edges for the model comparison")
    cycles = int((t[-1] - ref[0]) * F_REF - 0.5)
    centres = ref[0] + np.arange(cycles) / F_REF
    v_tran = loop_measure.cycle_average(t, wave["v(xpll.vctrl)"], centres)
    first = measure.pair_edges(ref[:3], div)
    # the model's accumulator starts at the final channel, so that its two-edge pipeline
    # holds the final channel's words from the first cycle, as the run's preloaded one does
    model = ge_model.frequency_step(model_plant(settings, plan), settings["band"],
                                    settings["icp"], plan.n_final, plan.n_final, 0, cycles,
                                    vctrl0=settings["vctrl"], phase0_s=-float(first[0]),
                                    dtc={"trim": settings["trim"], "rng": settings["rng"]})
    # the model's error is reference minus divider; the run's, divider minus reference
    log("loop: settling run's first errors (ps), run against model: "
        + ", ".join(f"{a * 1e12:.0f} / {-b * 1e12:.0f}"
                    for a, b in zip(first, model["error_s"][:3])))
    pct = loop_measure.model_error_pct(v_tran, model["vctrl_avg"], 0, start=settings["vctrl"])
    log(f"loop: model against transistors over {cycles} cycles from the step: {pct:.2f} % "
        f"(vctrl {settings['vctrl']:.4f} to {v_tran[-1]:.4f} V transistors, "
        f"{model['vctrl_avg'][-1]:.4f} V model)")
    return pct


def settle_setup(corner, plan, settings, behavioural, modelled=MODELLED, name="settle"):
    """The starting channel's vctrl, in phase, and the final channel's N from the first cycle."""
    return Run(corner, plan, settings, name, modelled, behavioural, plan.n_final, plan.n_final,
               1.0, SETTLE_LEAD)


def model_runs(corner, plan, settings, behavioural, stop, check=None):
    """The settling run with the fitted models, and the check run on transistors
    if given, side by side.

    The divider model takes its clk_out to div delay from the band search's
    last oscillator run, whose ge_div loads clk_out as in the loop.
    """
    log(f"loop: divider delay {settings['div_delay'] * 1e12:.1f} ps; icp code {settings['icp']}")
    settle = settle_setup(corner, plan, settings, behavioural)
    with ThreadPoolExecutor(max_workers=2) as pool:
        check_result = pool.submit(check_run, check) if check else None
        settle_wave = pool.submit(settle.simulate, stop)
        result = check_result.result() if check else None
        wave = settle_wave.result()
    return result, wave


def timing_run(corner, plan, settings, span=100e-9):
    """Time 100 ns of the whole transistor deck and extrapolate to the full step run."""
    netlist = loop_netlist(corner, (), (), "timing")
    folder = corner.folder / "timing"
    logic_text = logic(folder, settings, (), plan.n_start, plan.n_final, T_STEP)
    body = loop_body(dict(settings, modelled=()), logic_text, span, FREE_START, max_step({}))
    text = spice.deck("gilded-edge loop: 100 ns timing of the whole deck", corner, body,
                      netlist=netlist)
    start = time.time()
    spice.run(text, folder, "timing")
    seconds = time.time() - start
    whole = seconds * SETTLE_SPAN / span / 60
    print(f"timing_100ns_s = {seconds:.1f}")
    print(f"whole_run_estimate_min = {whole:.1f}")


FREE_START = (0.0, -5.0)  # sine running from t = 0 near its rising crossing


# ---------------------------------------------------------------- main
def plot_title(run, corner):
    if run == "whole":
        return f"whole run at {corner}: every block on transistors (schematic)"
    return (f"settling run at {corner} (schematic), N 0.2 up at t = 0: ring and divider as\n"
            "fitted models, ring control path, DTC, PFD, pump, filter, bias on transistors")


def print_settle(figures, run):
    print(f"phase_error_ps = {figures['phase_error_ps']:.6g}")
    for name in ("phase_error_mean_ps", "settle_drift_ps", "f_out_mhz"):
        log(f"loop: {run} {name} {figures[name]:.6g}")


def characterisation(corner, plan, behavioural, path):
    """Settings from the bench's own runs, or (development) from a file that an
    earlier characterisation of the same corner, channel and amplitude wrote."""
    key = {"corner": corner.name, "channel": plan.channel, "amplitude": plan.amplitude,
           "behavioural": list(behavioural)}
    if path and Path(path).is_file():
        saved = json.loads(Path(path).read_text())
        if saved.get("key") != key:
            raise SimError(f"{path} holds the characterisation of {saved.get('key')}, not {key}")
        log(f"loop: development: characterisation read from {path}")
        return saved["settings"]
    settings = find_settings(corner, plan, behavioural)
    if path:
        Path(path).write_text(json.dumps({"key": key, "settings": settings}, indent=1))
    return settings


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", choices=("signoff", "settle", "check", "whole", "timing",
                                          "characterise"), default="signoff")
    parser.add_argument("--behavioural", default="",
                        help="development: blocks kept as stand-ins (all, or e.g. dtc,pfd)")
    parser.add_argument("--corner", default=None, help="corner when run outside signoff")
    parser.add_argument("--channel", type=float, default=CHANNEL / 1e6,
                        help="output channel, MHz (600 to 1000)")
    parser.add_argument("--amplitude", type=float, default=AMPLITUDE,
                        help="crystal sine, V peak (0.3 to 0.5)")
    parser.add_argument("--stop", type=float, default=SETTLE_SPAN,
                        help="settling (or whole) run's length, s")
    parser.add_argument("--plot", default="", help="write a lock plot to this PNG")
    parser.add_argument("--characterisation", default="",
                        help="development: read the characterisation from this JSON file if "
                             "it exists, else write it there")
    parser.add_argument("--pump-off", action="store_true",
                        help="development: the pump's output off vctrl in the settling run")
    args = parser.parse_args()

    plan = Plan(args.channel * 1e6, args.amplitude)
    stand_ins = ("bias", "dtc", "pfd", "cp", "lpf")
    behavioural = stand_ins if args.behavioural == "all" else \
        tuple(b for b in args.behavioural.split(",") if b)
    if set(behavioural) - set(stand_ins):
        raise SystemExit(f"stand-ins exist for {', '.join(stand_ins)} only")
    if args.pump_off and (args.run != "settle" or "cp" in behavioural):
        raise SystemExit("--pump-off is for the settling run with the pump on transistors")
    folder = None
    if args.behavioural or args.channel * 1e6 != CHANNEL or args.amplitude != AMPLITUDE \
            or args.pump_off:
        tag = "_".join([args.corner or "tt", f"{args.channel:g}", f"{args.amplitude:g}",
                        *behavioural] + (["pump_off"] if args.pump_off else []))
        folder = ROOT / "build" / "bench" / f"loop_{tag}"
    corner = Corner(folder=folder, corner=args.corner)
    log(f"loop: channel {plan.channel / 1e6:g} MHz (N {plan.n_start:g} to {plan.n_final:g}), "
        f"{plan.amplitude:g} V peak, corner {corner.name}")
    settings = characterisation(corner, plan, behavioural, args.characterisation)
    if args.pump_off:
        log("loop: development: the pump is held off (ge_cp's steering switches off vctrl)")
        settings = dict(settings, pump_off=True)

    if args.run == "characterise":
        print(f"band = {settings['band']:d}")
        print(f"icp = {settings['icp']:d}")
        print(f"vctrl_final = {settings['vctrl_final']:.6g}")
        return
    if args.run == "timing":
        timing_run(corner, plan, settings)
        return
    if args.run == "check":
        check = check_run(check_setup(corner, plan, settings, behavioural))
        for name, value in check.items():
            print(f"{name} = {value:.6g}")
        return
    if args.run == "whole":
        settled = settle_setup(corner, plan, settings, behavioural, (), "whole").simulate(args.stop)
        figures = settle_figures(settled, corner.vdd, plan)
        print(f"power_mw = {figures['power_mw']:.6g}")
        print_settle(figures, args.run)
    else:
        check, settled = model_runs(corner, plan, settings, behavioural, args.stop,
                                    check_setup(corner, plan, settings, behavioural)
                                    if args.run == "signoff" else None)
        if check is not None:
            for name, value in check.items():
                log(f"loop: check run {name} {value:.6g}")
            print(f"power_mw = {check['power_mw']:.6g}")
            print(f"count_errors = {check['count_errors']:d}")
            print(f"correction_errors = {check['correction_errors']:d}")
            print(f"judged_lagging = {check['judged_lagging']:d}")
            print(f"judged_leading = {check['judged_leading']:d}")
        # the model's comparison is kept until the lock figures are out, so that a
        # run that did not settle still shows both
        try:
            agreement = model_agreement(settled, corner.vdd, plan, settings)
        except (SimError, measure.MeasureError) as exc:
            agreement = exc
        figures = settle_figures(settled, corner.vdd, plan)
        print_settle(figures, args.run)
        if isinstance(agreement, Exception):
            raise agreement
        print(f"model_error_pct = {agreement:.6g}")
    if args.plot:
        from ge import plots
        plots.lock_plot(settled, corner.vdd, args.plot, plot_title(args.run, corner.name))


if __name__ == "__main__":
    try:
        main()
    except (SimError, measure.MeasureError) as exc:
        log(f"loop: {exc}")
        sys.exit(1)
