# ============================================================================
# dtc_char.py: ge_dtc delay, full-scale trim and INL characterisation
# ============================================================================
"""Transient characterisation of ge_dtc, shared by the dtc and loop benches.

One transient steps the DTC through a schedule of (code, trim, rng), one
reference cycle each, and returns the delay of every ref_dtc rising edge
against the sine's ideal rising zero crossing (a full-sequence deck). A
windowed deck instead starts each code in the trough strobe, from the state
that a settle run left there, and simulates only up to its decision.

Every deck runs at reltol RELTOL and a time step of MAX_STEP at most, with
ge_bias feeding the DTC's ib (no source stands in for it).
"""
import copy
import sys
from pathlib import Path

import numpy as np

from ge import spice
from ge.measure import MeasureError, crossings

F_REF = 50e6
PERIOD = 1.0 / F_REF
# The source starts 5 degrees early; the input network (10 ns) settles to a
# picosecond within the lead-in cycles.
START_DEGREES = -5.0
FIRST_CROSSING = PERIOD * (1 - START_DEGREES / 360)
LAUNCH = 5e-9
SOURCE_OHMS = 500
TRIMS = 256
CODES = 128
SAFE_CODE = 64
WARMUP_CYCLES = 3
# Solver: at the default reltol (1e-3) the first stage's nodes wander by about
# 1 mV, 10 ps at the input, and the code delays by up to 27 ps. At reltol 1e-4
# and 100 ps steps the 128 code delays (tt, 0.3 V, trim 16, full sequence)
# lie within 3.3 ps of reltol 1e-5 and 3.9 ps of 50 ps steps (those two within
# 1.1 ps of each other), INL 30.02 against 29.93 and 29.97 ps; 200 ps steps
# move them by up to 10.9 ps and the INL to 24.7 ps (benches/dtc.py
# --compare solver).
RELTOL = 1e-4
MAX_STEP = 100e-12
BIAS_NODESET = (".nodeset v(xbias.vpa)=1.05 v(xbias.na)=0.7 v(xbias.nb)=1.2 "
                "v(xbias.gb)=0.7 v(xbias.cb)=0.5")


class DtcError(RuntimeError):
    """A DTC characterisation that could not give its figure."""


# ----------------------------------------------------------------------------
# codes
# ----------------------------------------------------------------------------
def code_bits(code):
    """Thermometer th6..th0 and binary bin3..bin0 of a code, MSB first."""
    code = int(code)
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} outside 0..127")
    count = code >> 4
    th = [1 if i < count else 0 for i in range(7)]
    binary = [(code >> i) & 1 for i in range(4)]
    return th[::-1], binary[::-1]


def accumulator_order(step=47, start=0):
    """Codes 127 - residue in the order a first-order accumulator visits them."""
    if step % 2 == 0:
        raise ValueError("an even step does not visit every code")
    return [CODES - 1 - ((start + k * step) % CODES) for k in range(CODES)]


# ----------------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------------
def edge_delays(t, v, vdd, cycles, first=FIRST_CROSSING, period=PERIOD, strict=True):
    """Delay of the rising edge in each cycle after that cycle's ideal crossing.

    An edge belongs to cycle k when it lies within half a period around the
    crossing k. A cycle with no edge gives nan; one with two edges is an error,
    or nan where strict is False.
    """
    if cycles < 1:
        raise MeasureError("need one cycle or more")
    edges = crossings(t, v, 0.5 * vdd, "rise")
    t = np.asarray(t, dtype=float)
    if t[-1] < first + (cycles - 1) * period + 0.25 * period:
        raise MeasureError("waveform ends before the last cycle")
    delays = np.full(cycles, np.nan)
    for k in range(cycles):
        centre = first + k * period
        inside = edges[(edges >= centre - 0.5 * period) & (edges < centre + 0.5 * period)]
        if inside.size > 1 and strict:
            raise MeasureError(f"{inside.size} rising edges in cycle {k}")
        if inside.size == 1:
            delays[k] = inside[0] - centre
    return delays


def inl_best_line(codes, delays):
    """Largest distance of the delays from their least-squares line, and the line."""
    codes = np.asarray(codes, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape or codes.size < 3:
        raise MeasureError("codes and delays must be equal 1-D arrays of three or more")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("a code has no delay")
    if np.unique(codes).size < 3:
        raise MeasureError("need three different codes")
    slope, offset = np.polyfit(codes, delays, 1)
    residual = delays - (slope * codes + offset)
    return float(np.max(np.abs(residual))), slope, offset


def full_scale(codes, delays):
    """delay(127) - delay(0) from a list of codes and their delays."""
    codes = np.asarray(codes)
    delays = np.asarray(delays, dtype=float)
    low = delays[codes == 0]
    high = delays[codes == CODES - 1]
    if low.size == 0 or high.size == 0:
        raise MeasureError("codes 0 and 127 are both needed")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("code 0 or 127 gave no edge")
    return float(np.mean(high) - np.mean(low))


# ----------------------------------------------------------------------------
# decks
# ----------------------------------------------------------------------------
BITS = (["th6", "th5", "th4", "th3", "th2", "th1", "th0", "bin3", "bin2", "bin1", "bin0"]
        + [f"trim{i}" for i in range(7, -1, -1)] + ["rng"])


def bit_levels(schedule):
    """Per bit, its level in each cycle of a schedule of (code, trim, rng)."""
    levels = {name: [] for name in BITS}
    for code, trim, rng in schedule:
        if not 0 <= int(trim) < TRIMS:
            raise ValueError(f"trim {trim} outside 0..255")
        th, binary = code_bits(code)
        trims = [(int(trim) >> i) & 1 for i in range(7, -1, -1)]
        for name, bit in zip(BITS, th + binary + trims + [1 if rng else 0]):
            levels[name].append(bit)
    return levels


def pwl(levels, vdd, edge=100e-12):
    """PWL text for a bit that changes LAUNCH after each cycle's ideal crossing."""
    points = [(0.0, levels[0])]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            at = FIRST_CROSSING + (k - 1) * PERIOD + LAUNCH
            points += [(at, levels[k - 1]), (at + edge, levels[k])]
    return " ".join(f"{t:.4e} {vdd if b else 0}" for t, b in points)


def _bench_lines(amplitude, vdd, source, bit_sources, reset):
    """Source, ge_bias, reset, bit drivers, DTC and its load: the deck's circuit.

    source: the crystal oscillator's sine line (node src); bit_sources: per bit
    the text after "V<bit> <bit>s 0 "; reset: the same for the reset's source.
    """
    lines = [
        "* supply",
        "VDD VDD 0 {vdd}",
        "* crystal oscillator: sine behind its output impedance",
        source,
        f"Rxo src xin {SOURCE_OHMS}",
        "* ge_bias with pd low and psel 01 through kit buffers; its other",
        "* outputs end in the blocks' diode loads; ib_dtc reaches the DTC",
        "* through a 0 V probe",
        "Vlo lo_in 0 0",
        "Vhi hi_in 0 {vdd}",
        "Xblo lo_in 0 0 VDD VDD lo sky130_fd_sc_hd__buf_2",
        "Xbhi hi_in 0 0 VDD VDD hi sky130_fd_sc_hd__buf_2",
        "XBIAS VDD 0 lo lo hi ib_out ib_cp ib_vco ib_buf ib_dcm vpre ge_bias",
        "Vibm ib_out ib 0",
    ]
    for name in ("ib_cp", "ib_vco", "ib_buf", "ib_dcm"):
        lines.append(f"XL{name} {name} {name} 0 0 sky130_fd_pr__nfet_01v8 w=3 l=1 "
                     "as=0.87 ad=0.87 ps=6.58 pd=6.58")
    lines += [
        "* reset through a kit buffer; bits through the logic's output resistance",
        f"Vrst rsts 0 {reset}",
        "XBrst rsts 0 0 VDD VDD rst sky130_fd_sc_hd__buf_2",
    ]
    for name in BITS:
        lines.append(f"V{name} {name}s 0 {bit_sources[name]}")
        lines.append(f"R{name} {name}s {name} 1k")
    ports = " ".join(BITS[:11]) + " " + " ".join(BITS[11:19])
    lines += [
        "* block under test",
        f"XDTC VDD 0 xin ib rst rng {ports} ref_dtc ge_dtc",
        "* next stages: PFD input and the logic's clock buffer",
        "Cwref ref_dtc 0 20f  $ wire estimate, 200 um",
        "XLPFD ref_dtc 0 0 VDD VDD pfd_in sky130_fd_sc_hd__inv_2",
        "XLCLK ref_dtc 0 0 VDD VDD clk_ref sky130_fd_sc_hd__buf_2",
    ]
    return lines


def solver_line(reltol=RELTOL):
    """The decks' options: trapezoidal, KLU, reltol (RELTOL unless given)."""
    if not 0 < reltol <= 1e-3:
        raise ValueError(f"reltol {reltol} outside (0, 1e-3]")
    return f".option method=trap klu reltol={reltol:g}"


def testbench(amplitude, schedule, vdd, wave, trough=False, reltol=RELTOL,
              max_step=MAX_STEP, probes=(), stop=None, save_from=0.0):
    """A full-sequence deck: one reference cycle for each schedule entry.

    With trough set, the sine is held at its trough until 5 ns before the
    first crossing, as the loop bench starts it. ge_bias feeds ib through a
    0 V probe whose current is written beside ref_dtc, with probes (vector
    names, or "all") after them. reltol sets the solver's relative tolerance,
    max_step (s) bounds the time step; stop (s) ends the run (default 0.4
    period past the last crossing) and save_from (s) starts the written data.
    """
    levels = bit_levels(schedule)
    if stop is None:
        stop = FIRST_CROSSING + (len(schedule) - 1) * PERIOD + 0.4 * PERIOD
    source = (f"Vxo src 0 SIN(0 {amplitude:g} 50meg {FIRST_CROSSING - PERIOD / 4:.5e} 0 -90)"
              if trough else f"Vxo src 0 SIN(0 {amplitude:g} 50meg 0 0 {START_DEGREES:g})")
    bits = {name: f"PWL({pwl(levels[name], vdd)})" for name in BITS}
    lines = _bench_lines(amplitude, vdd, source, bits, "PWL(0 {vdd} 2n {vdd} 2.1n 0)")
    lines += [
        BIAS_NODESET,
        solver_line(reltol),
        f".tran 20p {stop:.4e} {save_from:.4e} {max_step * 1e12:g}p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(ref_dtc) i(Vibm)" + "".join(f" {p}" for p in probes),
        ".endc",
    ]
    return "\n".join(lines)


def _deck_text(corner, folder, title, body):
    """The deck around a body, with its kit cells in the run's own folder."""
    # The deck's kit-cell copy goes to the run's own folder, so that two runs
    # at once never share a file.
    local = copy.copy(corner)
    local.folder = folder
    netlist = Path(corner.netlist).read_text().lower()
    if ".subckt ge_bias " not in netlist:
        raise spice.SimError("ge_bias is missing from the netlist: list it in the bench's cells")
    return spice.deck(title, local, body)


def run_schedule(corner, amplitude, schedule, folder=None, name="dtc", strict=True,
                 warmup=WARMUP_CYCLES, trough=False, info=None, reltol=RELTOL,
                 max_step=MAX_STEP):
    """Delays (s) of every cycle of a schedule; nan where no single edge came.

    The first schedule entry is repeated for warmup cycles before it, which
    are not returned. trough starts the sine held at its trough (testbench).
    A dict given as info gets "ib", ge_bias's mean output current (A) over the
    run. reltol and max_step as in testbench.
    """
    folder = Path(folder or corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    full = [schedule[0]] * warmup + list(schedule)
    wave = f"{name}.txt"
    body = testbench(amplitude, full, corner.vdd, wave, trough, reltol, max_step)
    text = _deck_text(corner, folder, f"ge_dtc at {amplitude:g} V peak", body)
    spice.run(text, folder, name)
    data = spice.read_wrdata(folder / wave)
    delays = edge_delays(data["time"], data["v(ref_dtc)"], corner.vdd, len(full), strict=strict)
    probe = [k for k in ("i(vibm)", "vibm#branch") if k in data]
    if not probe:
        raise MeasureError(f"{name}: ge_bias's current is missing from {wave}")
    if info is not None:
        time = np.asarray(data["time"], dtype=float)
        late = time > FIRST_CROSSING
        current, time = np.abs(data[probe[0]][late]), time[late]
        charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time))
        info["ib"] = float(charge / (time[-1] - time[0]))
    return delays[warmup:]


# ----------------------------------------------------------------------------
# windowed code decks
# ----------------------------------------------------------------------------
# A code's delay is decided within about 2 ns of its crossing; the rest of a
# cycle (its falling edge, the trough strobe) repeats alike for every code.
# A windowed deck starts every code at the middle of the trough strobe, where
# the DTC's own latches load it, from the state that a settle run at one code
# left there, and stops WINDOW_AFTER past the crossing. Nodes that hold
# charge longer than a few ns are started from that state (.ic); all others
# (comparator, latches, bits, fingers) from the operating point with the new
# code and the sine's value, which the open strobe loads into the latches.
WINDOW_AFTER = 4e-9
# the window must open this long before the crossing, or there is no window
WINDOW_LEAD_MIN = 2e-9
# the slow nodes: the input network (10 ns), the strobe's RC delays (3 and
# 2.5 ns) and ge_bias (its 0.8 pF pole)
SLOW_NODES = ("xin", "xdtc.vb", "xdtc.inp", "xdtc.inn", "xdtc.d1", "xdtc.d2")
SLOW_PREFIXES = ("xbias.",)


def slow_node(name):
    """True for a node whose state a windowed deck takes from the settle run."""
    name = name.lower()
    if "#" in name or name == "time" or "(" in name:
        return False
    return name in SLOW_NODES or name.startswith(SLOW_PREFIXES)


def strobe_middle(t, strobe, vdd, after=0.0):
    """Middle (s) of the last whole opening of the trough strobe after `after`.

    The strobe is open while high. Raises MeasureError when no opening both
    starts and ends after `after`.
    """
    t = np.asarray(t, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    opens = crossings(t, strobe, 0.5 * vdd, "rise")
    shuts = crossings(t, strobe, 0.5 * vdd, "fall")
    pairs = [(a, min(shuts[shuts > a])) for a in opens if a > after and np.any(shuts > a)]
    if not pairs:
        raise MeasureError("no whole opening of the trough strobe in the settle run")
    start, end = pairs[-1]
    return 0.5 * (start + end), start, end


def state_at(data, when):
    """Each slow node's voltage at time `when`, interpolated from wrdata columns."""
    time = np.asarray(data["time"], dtype=float)
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"the settle run's data do not cover {when:.4e} s")
    state = {name: float(np.interp(when, time, np.asarray(values, dtype=float)))
             for name, values in data.items() if slow_node(name)}
    missing = [n for n in SLOW_NODES if n not in state]
    if missing or not any(n.startswith(SLOW_PREFIXES) for n in state):
        raise MeasureError(f"the settle run did not write nodes {missing or list(SLOW_PREFIXES)}")
    return state


def window_delay(t, v, vdd, crossing, after=WINDOW_AFTER, strict=True):
    """Delay (s) of the one rising edge of a window after its ideal crossing.

    The output must be low at the window's start (its decision is still to
    come) and the data must reach `after` past the crossing. No edge gives nan;
    two or more edges are an error, or nan where strict is False.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t[-1] < crossing + after - 1e-12:
        raise MeasureError("the window ends before its decision is read")
    if not v[0] < 0.5 * vdd:
        raise MeasureError("the output is high at the window's start")
    edges = crossings(t, v, 0.5 * vdd, "rise")
    if edges.size > 1:
        if strict:
            raise MeasureError(f"{edges.size} rising edges in one window")
        return np.nan
    return float(edges[0] - crossing) if edges.size else np.nan


def window_testbench(amplitude, codes, trim, rng, vdd, state, start, reltol=RELTOL,
                     max_step=MAX_STEP, after=WINDOW_AFTER):
    """One deck that runs a window for each code in turn, each from the same state.

    state: slow node voltages at time `start` (s, in the full sequence's time,
    a trough strobe's middle); the sine's phase carries on from there. Each
    window is written to win_<k>.txt; the crossing lies at crossing_in_window
    (window_crossing) in each.
    """
    lead = window_crossing(start)
    phase = (START_DEGREES + 360.0 * start / PERIOD) % 360.0
    source = f"Vxo src 0 SIN(0 {amplitude:g} 50meg 0 0 {phase:.6f})"
    levels = bit_levels([(c, trim, rng) for c in codes])
    bits = {name: f"DC {vdd if levels[name][0] else 0}" for name in BITS}
    lines = _bench_lines(amplitude, vdd, source, bits, "DC 0")
    lines.append("* the slow nodes' state in the trough strobe, from the settle run")
    names = sorted(state)
    for k in range(0, len(names), 4):
        lines.append(".ic " + " ".join(f"v({n})={state[n]:.9g}" for n in names[k:k + 4]))
    lines += [
        solver_line(reltol),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref_dtc)",
    ]
    stop = lead + after + 0.1e-9
    for k in range(len(codes)):
        if k:
            for name in BITS:
                if levels[name][k] != levels[name][k - 1]:
                    lines.append(f"alter V{name} = {vdd if levels[name][k] else 0}")
        lines += [f"tran 20p {stop:.4e} 0 {max_step * 1e12:g}p",
                  f"wrdata win_{k:03d}.txt v(ref_dtc)",
                  "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def window_crossing(start):
    """Time (s) of the ideal crossing after `start`, counted from `start`."""
    cycles = np.ceil((start - FIRST_CROSSING) / PERIOD)
    crossing = FIRST_CROSSING + cycles * PERIOD
    return float(crossing - start)


def settle_state(corner, amplitude, trim, rng, folder, previous=None, reltol=RELTOL,
                 max_step=MAX_STEP):
    """Slow nodes' state at the middle of the trough strobe after a settle run.

    The settle run plays `previous` (default SAFE_CODE) for WARMUP_CYCLES + 1
    cycles from the same start as a full-sequence deck and stops before the
    next crossing. Returns (state, start): start is the strobe's middle (s).
    Raises DtcError when the strobe opens too late for a window.
    """
    previous = SAFE_CODE if previous is None else int(previous)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cycles = WARMUP_CYCLES + 1
    schedule = [(previous, trim, rng)] * cycles
    last = FIRST_CROSSING + (cycles - 1) * PERIOD
    following = last + PERIOD
    body = testbench(amplitude, schedule, corner.vdd, "settle.txt", reltol=reltol,
                     max_step=max_step, probes=("all",), stop=following - 0.2e-9,
                     save_from=last)
    text = _deck_text(corner, folder, f"ge_dtc settle at {amplitude:g} V peak", body)
    spice.run(text, folder, "settle")
    data = spice.read_wrdata(folder / "settle.txt")
    if "xdtc.strobe" not in data:
        raise MeasureError("the settle run did not write the strobe")
    still_open(data["time"], data["xdtc.strobe"], corner.vdd, following)
    middle, opened, shut = strobe_middle(data["time"], data["xdtc.strobe"], corner.vdd, last)
    if following - middle < WINDOW_LEAD_MIN:
        raise DtcError(f"the trough strobe ({opened * 1e9:.2f} to {shut * 1e9:.2f} ns) lies "
                       f"within {WINDOW_LEAD_MIN * 1e9:g} ns of the crossing at "
                       f"{following * 1e9:.2f} ns: no window")
    return state_at(data, middle), middle


def still_open(t, strobe, vdd, crossing):
    """DtcError when the trough strobe is open at the end of the data, before `crossing`.

    The latches then take the code while its decision is made (review C25):
    no window can start before it from a settled state.
    """
    t = np.asarray(t, dtype=float)
    strobe = np.asarray(strobe, dtype=float)
    if strobe[-1] > 0.5 * vdd:
        opens = crossings(t, strobe, 0.5 * vdd, "rise")
        since = f"since {(crossing - opens[-1]) * 1e9:.2f} ns" if opens.size else "throughout"
        raise DtcError(f"the trough strobe is open {since} before the crossing and still open "
                       f"{(crossing - t[-1]) * 1e9:.2f} ns before it: no window")


def measure_codes_windowed(corner, amplitude, trim, rng, codes, folder=None, previous=None,
                           reltol=RELTOL, max_step=MAX_STEP, strict=True):
    """Delay (s) of each code from windowed decks (see WINDOW_AFTER), in the order given.

    Every window starts from one settle run's state at `previous` (default
    SAFE_CODE): a memory of the previous code does not show (keep a
    full-sequence deck, measure_codes, where it matters).
    """
    folder = Path(folder or corner.folder)
    folder.mkdir(parents=True, exist_ok=True)
    codes = [int(c) for c in codes]
    state, start = settle_state(corner, amplitude, trim, rng, folder, previous, reltol,
                                max_step)
    lead = window_crossing(start)
    body = window_testbench(amplitude, codes, trim, rng, corner.vdd, state, start, reltol,
                            max_step)
    text = _deck_text(corner, folder, f"ge_dtc windows at {amplitude:g} V peak", body)
    spice.run(text, folder, "windows")
    delays = np.full(len(codes), np.nan)
    for k in range(len(codes)):
        data = spice.read_wrdata(folder / f"win_{k:03d}.txt")
        delays[k] = window_delay(data["time"], data["v(ref_dtc)"], corner.vdd, lead,
                                 strict=strict)
    np.savetxt(folder / "codes_delays_windowed.txt",
               np.column_stack([[(c, trim, rng) for c in codes], delays]),
               header=f"code trim rng delay_s (windows from {start * 1e9:.3f} ns, "
                      f"crossing {lead * 1e9:.3f} ns into each)")
    return delays


# ----------------------------------------------------------------------------
# reusable characterisation
# ----------------------------------------------------------------------------
def measure_codes(corner, amplitude, trim, rng, codes, folder=None, windowed=False,
                  reltol=RELTOL, max_step=MAX_STEP):
    """Delay (s) of each code in the order given, at one trim and range.

    Full sequence (default): the codes are taken as one period of a repeating
    sequence; the lead-in cycles play its last codes, so every code follows
    the code it follows in the loop, and the one-cycle memory of the input
    network and of the strobe's timing counts alike. windowed: each code in
    its own window from one settle state (measure_codes_windowed).
    """
    if windowed:
        return measure_codes_windowed(corner, amplitude, trim, rng, codes, folder,
                                      reltol=reltol, max_step=max_step)
    schedule = [(int(c), int(trim), int(rng)) for c in codes]
    lead = [schedule[(k - WARMUP_CYCLES) % len(schedule)] for k in range(WARMUP_CYCLES)]
    delays = run_schedule(corner, amplitude, lead + schedule, folder, "codes", warmup=0,
                          reltol=reltol, max_step=max_step)
    delays = delays[WARMUP_CYCLES:]
    # kept beside the run's log for fitting finger weights by hand
    np.savetxt(Path(folder or corner.folder) / "codes_delays.txt",
               np.column_stack([schedule, delays]), header="code trim rng delay_s")
    return delays


def sweep_full_scale(corner, amplitude, settings, folder=None, name="sweep", settle=1,
                     info=None, reltol=RELTOL, max_step=MAX_STEP):
    """Full scale (s) at each (trim, rng); nan where code 0 or 127 has no single edge.

    Each setting gets settle cycles at code 0 after its change, then one at
    code 0 and one at code 127, which are measured. Returns the full scales and
    the measured delays, code 0 and 127 of each setting in turn. info, reltol
    and max_step as in run_schedule.
    """
    if settle < 0:
        raise ValueError("settle must be zero or more")
    schedule = []
    for trim, rng in settings:
        schedule += [(0, trim, rng)] * (settle + 1) + [(127, trim, rng)]
    delays = run_schedule(corner, amplitude, schedule, folder, name, strict=False, info=info,
                          reltol=reltol, max_step=max_step)
    per = settle + 2
    low = delays[settle::per]
    high = delays[settle + 1::per]
    measured = np.ravel(np.column_stack([low, high]))
    return np.array(high - low), measured


def interpolate_trim(settings, scales, full_scale_s):
    """(trim, rng) interpolated at full_scale_s from a sweep of (trim, rng) settings.

    The first range (in the order met) whose finite full scales bracket the
    target gives the trim; with no bracket, the nearest measured setting.
    Full scales that fall with trim inside a range are an error.
    """
    if len(settings) != len(scales):
        raise ValueError("one full scale per setting")
    ranges = []
    for _, r in settings:
        if r not in ranges:
            ranges.append(r)
    nearest = []
    for r in ranges:
        pairs = sorted((t, s) for (t, rr), s in zip(settings, scales) if rr == r and np.isfinite(s))
        nearest += [(abs(s - full_scale_s), t, r) for t, s in pairs]
        if len(pairs) < 2:
            continue
        trims = np.array([t for t, _ in pairs], dtype=float)
        values = np.array([s for _, s in pairs])
        if np.any(np.diff(values) <= 0):
            raise DtcError(f"full scale does not rise with trim in range {r}: {values}")
        if values[0] <= full_scale_s <= values[-1]:
            return int(round(np.interp(full_scale_s, values, trims))), r
    if not nearest:
        raise DtcError("no trim gives an edge at codes 0 and 127")
    _, trim, r = min(nearest)
    return int(trim), r


COARSE = [0, 64, 128, 192, TRIMS - 1]
# fine passes: five reads four trims apart (16 trims, about 100 ps near 1 ns),
# at RELTOL as every deck: edges within a few ps, so a full scale within about
# 4 ps against 25 ps between reads
FINE_READS = 5
FINE_SPACING = 4
FINE_RELTOL = RELTOL
FINE_PASSES = 4
# a target this near a range's coarse ends is left to the fine passes (the
# coarse reads lie 64 trims apart and bow between them)
COARSE_SCATTER = 0.02


def bracket(trims, scales, full_scale_s):
    """The first pair of neighbouring read trims whose full scales bracket the target.

    trims rise; returns (i, i + 1) indices into them, or "low" when the target
    lies below every finite reading, "high" when above; nan readings split no
    pair. Raises DtcError when no reading is finite.
    """
    trims = [int(t) for t in trims]
    if len(trims) != len(scales) or any(b <= a for a, b in zip(trims, trims[1:])):
        raise ValueError("rising trims, one full scale each")
    finite = [i for i, s in enumerate(scales) if np.isfinite(s)]
    if not finite:
        raise DtcError(f"trims {trims} lost an edge at code 0 or 127")
    for a, b in zip(finite, finite[1:]):
        low, high = scales[a], scales[b]
        if min(low, high) <= full_scale_s <= max(low, high):
            return a, b
    values = [scales[i] for i in finite]
    if full_scale_s < min(values):
        return "low"
    if full_scale_s > max(values):
        return "high"
    raise DtcError(f"full scales {values} at trims {trims} neither bracket nor pass "
                   f"{full_scale_s * 1e9:.4f} ns")


def fine_trims(centre, reads=FINE_READS, spacing=FINE_SPACING):
    """reads trims spacing apart about centre, shifted to lie inside 0..TRIMS-1."""
    span = (reads - 1) * spacing
    first = min(max(int(centre) - span // 2, 0), TRIMS - 1 - span)
    return [first + k * spacing for k in range(reads)]


def find_trim(corner, full_scale_s, amplitude=0.4, rng=None, folder=None, passes=FINE_PASSES):
    """Trim (and rng) whose full scale is nearest full_scale_s at this corner.

    A short transient measures five trims of a range (codes 0 and 127 only)
    and interpolates an estimate; fine passes then read five trims four apart about it, and move on by a
    pass's width towards the target until two neighbouring reads bracket it.
    The trim is interpolated inside that bracket, and its full scale with it.
    rng 0 is tried first; rng 1 where rng 0's trims 0 to 255 do not bracket
    the target. With no range bracketing it, DtcError. Returns trim, rng,
    full_scale_s and bracket ((trim, full scale) either side).
    """
    ranges = [0, 1] if rng is None else [int(rng)]
    missed = []
    for r in ranges:
        these = [(t, r) for t in COARSE]
        got, _ = sweep_full_scale(corner, amplitude, these, folder, f"trim_coarse{r}")
        finite = got[np.isfinite(got)]
        if finite.size == 0:
            missed.append(f"rng {r}: every coarse trim lost an edge")
            continue
        # a target near the range's ends is left to the fine passes
        low, high = float(np.min(finite)), float(np.max(finite))
        if not low * (1 - COARSE_SCATTER) <= full_scale_s <= high * (1 + COARSE_SCATTER):
            missed.append(f"rng {r}: coarse {np.round(got * 1e9, 4)} ns")
            continue
        guess, _ = interpolate_trim(these, got, full_scale_s)
        found = _fine_search(corner, amplitude, r, full_scale_s, guess, folder, passes)
        if found is not None:
            return found
        missed.append(f"rng {r}: fine passes about trim {guess} did not bracket")
    raise DtcError(f"no trim brackets {full_scale_s * 1e9:.4f} ns at {amplitude:g} V: "
                   + "; ".join(missed))


def _fine_search(corner, amplitude, r, full_scale_s, guess, folder, passes):
    """Fine passes in one range; the result dict, or None when trims 0..255 miss it.

    ge_bias feeds the DTC in every pass, as in the loop (no source stands in for it)."""
    read = {}
    trims = fine_trims(guess)
    for k in range(passes):
        fine, _ = sweep_full_scale(corner, amplitude, [(t, r) for t in trims], folder,
                                   f"trim_fine{r}_{k}", reltol=FINE_RELTOL)
        read.update(zip(trims, fine))
        known = sorted(read)
        where = bracket(known, [read[t] for t in known], full_scale_s)
        if where not in ("low", "high"):
            (t_a, s_a), (t_b, s_b) = [(known[i], float(read[known[i]])) for i in where]
            if s_a == s_b:
                trim, scale = t_a, s_a
            else:
                trim = int(round(t_a + (full_scale_s - s_a) / (s_b - s_a) * (t_b - t_a)))
                scale = s_a + (trim - t_a) / (t_b - t_a) * (s_b - s_a)
            print(f"trim search: {full_scale_s * 1e9:.4f} ns lies between trim {t_a} "
                  f"({s_a * 1e9:.4f} ns) and trim {t_b} ({s_b * 1e9:.4f} ns), rng {r}, "
                  f"read at reltol {FINE_RELTOL:g}; trim {trim} kept", file=sys.stderr, flush=True)
            return dict(trim=int(trim), rng=int(r), full_scale_s=float(scale),
                        bracket=((t_a, s_a), (t_b, s_b)))
        span = (FINE_READS - 1) * FINE_SPACING
        if where == "low":
            if known[0] == 0:
                return None
            trims = fine_trims(known[0] - FINE_SPACING - span // 2)
        else:
            if known[-1] == TRIMS - 1:
                return None
            trims = fine_trims(known[-1] + FINE_SPACING + span // 2)
        trims = [t for t in trims if t not in read]
        if not trims:
            return None
    raise DtcError(f"rng {r}: {passes} fine passes about trim {guess} did not bracket "
                   f"{full_scale_s * 1e9:.4f} ns")
