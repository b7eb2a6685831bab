# ============================================================================
# cosim.py: ge_accum in ngspice through d_cosim and Icarus
# ============================================================================
"""The accumulator's RTL runs inside ngspice as a d_cosim device.

build() compiles the bench-side wrapper with the RTL into a .vvp file and
netlist() gives the SPICE lines that run it: adc_bridge inputs, the d_cosim
device, dac_bridge outputs and a kit buffer on every output bit. The same
equations, written in Python, give the expected (mod, code) sequence.
"""
import subprocess
from pathlib import Path

import numpy as np

from ge.measure import MeasureError, crossings
from ge.spice import ROOT, SimError

FRACTION_BITS = 24
FRACTION_MASK = (1 << FRACTION_BITS) - 1
CODE_SHIFT = FRACTION_BITS - 7
CODE_FULL = 127
CODE_RESET = 64
MOD_IDLE = 20
RESET_EDGES = 3

RTL = ROOT / "rtl" / "ge_accum.sv"
WRAPPER = ROOT / "benches" / "cosim" / "ge_accum_cosim.sv"
TOP = "ge_accum_cosim"

MOD_NETS = tuple(f"mod{i}" for i in range(4, -1, -1))
TH_NETS = tuple(f"th{i}" for i in range(6, -1, -1))
BIN_NETS = tuple(f"bin{i}" for i in range(3, -1, -1))
OUTPUT_NETS = MOD_NETS + TH_NETS + BIN_NETS

# bridge timing
ADC_DELAY = "10p"
COSIM_DELAY = "20p"
DAC_EDGE = "50p"
WIRE_LOAD = "5f"


# ----------------------------------------------------------------------------
# reference equations
# ----------------------------------------------------------------------------
def fcw_words(n_value):
    """Integer and 24-bit fraction of a division ratio N (12 to 20)."""
    n_value = float(n_value)
    if not 12.0 <= n_value <= 20.0:
        raise ValueError(f"N = {n_value} is outside 12 to 20")
    total = int(round(n_value * (1 << FRACTION_BITS)))
    return total >> FRACTION_BITS, total & FRACTION_MASK


def accumulator_sequence(words):
    """(mod, code) for each accumulation edge k, from the words read there.

    words[k] is the (fcw_int, fcw_frac) pair seen at rising edge k, edge 0
    being the edge at which the accumulator leaves reset (residue 0, no
    carry). mod of pair k is launched on the falling edge after edge k, its
    code on edge k+1; both act on the reference edge k+2.
    """
    residue, carry, pairs = 0, 0, []
    for k, (integer, fraction) in enumerate(words):
        if not 0 <= fraction <= FRACTION_MASK or not 0 <= integer <= 30:
            raise ValueError(f"bad frequency word {integer}, {fraction}")
        if k > 0:
            total = residue + fraction
            carry, residue = total >> FRACTION_BITS, total & FRACTION_MASK
        pairs.append((integer + carry, CODE_FULL - (residue >> CODE_SHIFT)))
    return pairs


def preload_state(n_value, code_first=CODE_RESET):
    """Accumulator state of a locked run just before its reference edge 0.

    The DTC's reset code acts on edge 0, so the residue two edges earlier sits
    in the middle of that code's bin. Returns (residue after edge -1, the
    modulus launched after edge -1, code_first): the parameters RESIDUE0,
    MOD0 and CODE0 of the preloaded wrapper. Run from there, the accumulator
    gives edge 0 code_first, the divider cycle from edge 0 to 1 that modulus,
    and edge k+1 the code of the residue after edge k-1.
    """
    if not 0 <= code_first <= CODE_FULL:
        raise ValueError(f"code {code_first} outside 0 to {CODE_FULL}")
    integer, fraction = fcw_words(n_value)
    before = ((CODE_FULL - code_first) << CODE_SHIFT) + (1 << (CODE_SHIFT - 1))
    total = before + fraction
    return total & FRACTION_MASK, integer + (total >> FRACTION_BITS), code_first


def preload_sequence(n_value, edges):
    """Moduli and codes of a preloaded run: mods[k] sets the divider cycle from
    reference edge k to k+1, codes[k] acts on edge k."""
    residue, mod, code = preload_state(n_value)
    integer, fraction = fcw_words(n_value)
    mods, codes = [], []
    for _ in range(edges):
        mods.append(mod)
        codes.append(code)
        code = CODE_FULL - (residue >> CODE_SHIFT)
        total = residue + fraction
        mod = integer + (total >> FRACTION_BITS)
        residue = total & FRACTION_MASK
    return mods, codes


def thermometer(code):
    """7-bit thermometer of the code's three MSBs (th0 set first)."""
    return (1 << (code >> 4)) - 1


def residue_time_error(mods, codes, n_value):
    """Divider edge minus delayed reference edge, in output periods.

    mods[k] and codes[k] act on the same reference edge; the result holds
    sum(mod) - (k+1) N - code/128 for every edge k. With the residue
    cancelled its spread stays under one code step.
    """
    mods = np.asarray(mods, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if mods.size == 0 or mods.shape != codes.shape:
        raise MeasureError("mods and codes must be equal, non-empty sequences")
    k = np.arange(mods.size)
    return np.cumsum(mods) - (k + 1) * float(n_value) - codes / 128.0


# ----------------------------------------------------------------------------
# compiling the wrapper
# ----------------------------------------------------------------------------
def build(folder, fcw_a=19.6, fcw_b=19.8, top=TOP, wrapper=WRAPPER, params=None):
    """Compile a wrapper with channel A (step low) and B (step high); return the .vvp path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    a_int, a_frac = fcw_words(fcw_a)
    b_int, b_frac = fcw_words(fcw_b)
    out = (folder / f"{top}.vvp").resolve()
    if out.exists():
        out.unlink()
    values = {"FCW_A_INT": a_int, "FCW_A_FRAC": a_frac, "FCW_B_INT": b_int, "FCW_B_FRAC": b_frac}
    values.update(params or {})
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(out)]
    command += [f"-P{top}.{name}={value}" for name, value in values.items()]
    command += [str(wrapper), str(RTL)]
    proc = subprocess.run(command, capture_output=True, text=True)
    if proc.returncode != 0 or not out.is_file():
        raise SimError(f"iverilog failed: {proc.stdout}{proc.stderr}")
    return out


# ----------------------------------------------------------------------------
# SPICE lines of the bridge
# ----------------------------------------------------------------------------
def netlist(vvp_path, clk_node, rstn_node, step_node, prefix="lg", vdd_node="VDD", vss_node="VSS"):
    """SPICE text running the compiled wrapper between analog nets.

    Inputs are read at vdd/2 (the header's vdd parameter). Outputs leave
    through kit buffers onto nets mod4..mod0, th6..th0, bin3..bin0.
    """
    vvp_path = Path(vvp_path).resolve()
    if not vvp_path.is_file():
        raise SimError(f"missing compiled RTL {vvp_path}")
    inputs = [f"{prefix}_clk", f"{prefix}_rstn", f"{prefix}_step"]
    digital = [f"{prefix}_{net}" for net in OUTPUT_NETS]
    analog = [f"{prefix}_{net}_a" for net in OUTPUT_NETS]
    lines = [
        "* accumulator RTL by d_cosim",
        "* adc_bridge reads its input at the analog time points, so an edge",
        "* reaches the RTL up to one time step late: keep the step small at clocks.",
        f".model {prefix}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}}"
        f" rise_delay={ADC_DELAY} fall_delay={ADC_DELAY}",
        f".model {prefix}_accum d_cosim simulation=\"ivlng\" sim_args=[\"{vvp_path}\"]"
        f" delay={COSIM_DELAY}",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}}"
        f" t_rise={DAC_EDGE} t_fall={DAC_EDGE}",
        f"A{prefix}_in [{clk_node} {rstn_node} {step_node}] [{' '.join(inputs)}] {prefix}_adc",
        f"A{prefix}_rtl [{' '.join(inputs)}] [{' '.join(digital)}] {prefix}_accum",
        f"A{prefix}_out [{' '.join(digital)}] [{' '.join(analog)}] {prefix}_dac",
        "",
        "* output buffers",
    ]
    for net, source in zip(OUTPUT_NETS, analog):
        lines.append(f"X{prefix}_buf_{net} {source} {vss_node} {vss_node} {vdd_node} {vdd_node}"
                     f" {net} sky130_fd_sc_hd__buf_2")
    lines += ["", "* output wires: wire estimate, 50 um each"]
    for net in OUTPUT_NETS:
        lines.append(f"Cw{prefix}_{net} {net} {vss_node} {WIRE_LOAD}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# reading the bridge's outputs
# ----------------------------------------------------------------------------
def sample_word(wave, names, times, vdd):
    """Integer word (first name MSB) of logic nets at each time.

    A net between 20% and 80% of vdd at a sample time is no logic level, and
    fails the read.
    """
    if vdd <= 0:
        raise MeasureError("vdd must be positive")
    if "time" not in wave:
        raise MeasureError("waveform has no time vector")
    t = np.asarray(wave["time"], dtype=float)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError("sample time outside the waveform")
    words = np.zeros(times.size, dtype=int)
    for name in names:
        key = name.lower()
        if key not in wave:
            raise MeasureError(f"net {name} missing from the waveform")
        level = np.interp(times, t, np.asarray(wave[key], dtype=float)) / vdd
        if np.any((level > 0.2) & (level < 0.8)) or not np.all(np.isfinite(level)):
            raise MeasureError(f"net {name} is between levels at a sample time")
        words = (words << 1) | (level >= 0.8).astype(int)
    return words


def launch_delays(t, clock, net, vdd, edge, start=None):
    """Delay of each transition of net after the clock edge (rise or fall) that launched it.

    Every transition after start must follow an edge of the named kind more
    closely than one of the other kind; a transition after the wrong edge fails.
    """
    other = {"rise": "fall", "fall": "rise"}
    if edge not in other:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    level = vdd / 2
    launch = crossings(t, clock, level, edge)
    wrong = crossings(t, clock, level, other[edge])
    moves = np.sort(np.concatenate([crossings(t, net, level, "rise"),
                                    crossings(t, net, level, "fall")]))
    if start is not None:
        moves = moves[moves >= start]
    delays = []
    for when in moves:
        before = launch[launch < when]
        if before.size == 0:
            raise MeasureError(f"transition at {when:.3e} s before any {edge} edge")
        late = wrong[(wrong > before[-1]) & (wrong < when)]
        if late.size:
            raise MeasureError(f"transition at {when:.3e} s follows a {other[edge]} edge")
        delays.append(when - before[-1])
    return np.asarray(delays)


def worst_delay(t, clock, nets, vdd, edge, start=None):
    """Largest launch delay over several nets' waveforms (0 if none moved)."""
    worst = 0.0
    for values in nets:
        delays = launch_delays(t, clock, values, vdd, edge, start)
        if delays.size:
            worst = max(worst, float(delays.max()))
    return worst
