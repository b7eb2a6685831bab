# ============================================================================
# vco_char.py: ring oscillator tuning curves, band choice and duty
# ============================================================================
"""Characterises ge_vco + ge_obuf loaded as in the loop.

One transient per band steps vctrl through a staircase (sweep); each step's
frequency comes from clk_out's rising edges by least squares, after the
step has settled. The same deck gives the duty cycle at clk_out. A chain
(chain) runs several bands at one vctrl instead, stepping the band bits
inside one transient; it reads the same figures a band.
"""
import re
import threading
import zlib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ge import loop_measure, measure
from ge.spice import Corner, SimError, deck, read_wrdata, run

VCTRL_LOW = 0.45
VCTRL_HIGH = 1.25
BANDS = 16

# staircase timing
START_NS = 10.0        # first step: start-up and settling
SETTLE_NS = 5.0        # later steps: the header mirror settles (tau about 2 ns)
MEASURE_NS = 12.0      # edges used for the frequency
STEP_PS = 20.0         # 50 steps a cycle at 1 GHz; finer when faster
BISECT_START_NS = 8.0   # band search: one vctrl a run, start-up only
BISECT_MEASURE_NS = 10.0  # 3 or more edges down to 300 MHz; enough to bisect
CHECK_MEASURE_NS = 34.0  # two whole divider counts after the power-up edge

# kit_cells.spice is rewritten by every deck(): one deck at a time
_DECK_LOCK = threading.Lock()


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------
def _require(netlist_text, cell):
    """Fail unless the netlist holds the cell with devices in it."""
    m = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    body = [] if not m else [ln for ln in m.group(0).splitlines()[1:-1]
                             if ln.strip() and not ln.lstrip().startswith(("*", "+"))]
    if not body:
        raise SimError(f"{cell} is missing from the netlist: list it in the bench's cells")


def _bit_drivers(prefix, bits, node_fmt):
    """Static logic bits through kit buffers from DC sources, MSB first."""
    lines = []
    width = len(bits)
    for i, bit in enumerate(bits):
        k = width - 1 - i
        node = node_fmt.format(k)
        level = "{vdd}" if bit else "0"
        lines.append(f"V{prefix}{k} {prefix}s{k} 0 {level}")
        lines.append(f"X{prefix}{k} {prefix}s{k} 0 0 VDDL VDDL {node} sky130_fd_sc_hd__buf_2")
    return lines


def loads(corner):
    """clk_out's loads as in the loop: ge_div, ge_dcm, the SoC's clkbuf_16 + 100 fF."""
    text = Path(corner.netlist).read_text()
    out = ["* loads on clk_out"]
    _require(text, "ge_div")
    _require(text, "ge_dcm")
    out += _bit_drivers("mod", [1, 0, 0, 1, 1], "mod{}")
    out.append("XLDIV VDDL 0 clk_out mod4 mod3 mod2 mod1 mod0 ldiv ge_div")
    out.append("* ldiv's load: the PFD's div input (flop, or2, inverter) and 100 um of wire")
    out.append("Cldiv ldiv 0 10f")
    out += _bit_drivers("sel", [1, 0, 0, 0, 0, 0], "sel{}")
    out += _bit_drivers("cck", [0], "cclk{}")
    out.append("XLDCM VDDL 0 clk_out sel5 sel4 sel3 sel2 sel1 sel0 cclk0 ldcmp ge_dcm")
    out.append("* SoC load of the specification")
    out.append("XLSOC clk_out 0 0 VDDL VDDL lsoc sky130_fd_sc_hd__clkbuf_16")
    out.append("Cload clk_out 0 100f")
    return out


def bias(corner):
    """ib from ge_bias (pd = 0, psel = 01), its other outputs terminated."""
    _require(Path(corner.netlist).read_text(), "ge_bias")
    out = ["* bias from ge_bias, static bits through kit buffers"]
    out += _bit_drivers("pwd", [0], "pd{}")
    out += _bit_drivers("psl", [0, 1], "psel{}")
    out.append("XBIAS VDDL 0 pd0 psel1 psel0 ib_dtc ib_cp ib ib_buf ib_dcm vpre ge_bias")
    out.append("* the other blocks' ib terminations, as their own diodes")
    for pin in ("ib_dtc", "ib_cp", "ib_buf", "ib_dcm"):
        out.append(f"XT{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
                   "as=0.58 ad=0.58 ps=4.58 pd=4.58")
    return out


def staircase(vctrl_list, start_ns=START_NS, measure_ns=MEASURE_NS, settle_ns=SETTLE_NS):
    """PWL text and measuring windows (start, stop in s) for a vctrl staircase.

    measure_ns and settle_ns are one value for every step or a list with one
    a step; start_ns is the first step's settling time.
    """
    count = len(vctrl_list)
    measure = _per_step(measure_ns, count, "measure_ns")
    settles = [start_ns] + _per_step(settle_ns, count, "settle_ns")[1:]
    pts, windows, t = [], [], 0.0
    for i, v in enumerate(vctrl_list):
        t0 = t
        t1 = t0 + settles[i] + measure[i]
        # 100 ps ramp between steps, as the pump's node would move
        pts.append(f"{max(t0, 0) * 1e-9 + (0 if i == 0 else 100e-12):.4e} {v:.4f}")
        pts.append(f"{t1 * 1e-9:.4e} {v:.4f}")
        windows.append(((t0 + settles[i]) * 1e-9, t1 * 1e-9))
        t = t1
    return "PWL(" + " ".join(pts) + ")", windows, t * 1e-9


def _per_step(value, count, name):
    """A per-step list from one value or a list of count values."""
    if np.ndim(value) == 0:
        return [float(value)] * count
    out = [float(x) for x in value]
    if len(out) != count:
        raise ValueError(f"{name} needs {count} values, not {len(out)}")
    return out


def ring_body(corner, band, vct, bits_note, seed_kick=True, vtrim=None):
    """The ring decks' circuit: supplies, ge_bias, the band bits through kit
    buffers, vctrl (source vct) through 1 kOhm, ge_vco, ge_obuf with wire
    estimates and the loop's loads, the method and, with seed_kick, the start.

    vtrim: the buffer duty loop's starting trim voltage (VDD/2 if None).
    """
    trim = "{vdd/2}" if vtrim is None else f"{float(vtrim):.4f}"
    bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
    body = [
        "* supplies: ring, buffer and logic apart, to split the power",
        "VDDV VDDV 0 {vdd}",
        "VDDO VDDO 0 {vdd}",
        "VDDL VDDL 0 {vdd}",
        *bias(corner),
        bits_note,
        *_bit_drivers("bnd", bits, "band{}"),
        "* vctrl from the pump's node, 1 kOhm as the filter's series part",
        f"VCT vcs 0 {vct}",
        "RCT vcs vctrl 1k",
        "XVCO VDDV 0 vctrl ib band3 band2 band1 band0 outp outn ge_vco",
        "* wire estimate, 50 um",
        "Cwoutp outp 0 5f",
        "* wire estimate, 50 um",
        "Cwoutn outn 0 5f",
        "XBUF VDDO 0 outp outn clk_out ge_obuf",
        "* wire estimate, 150 um",
        "Cwclk clk_out 0 15f",
        *loads(corner),
        ".option method=trap",
    ]
    if seed_kick:
        body += ["* unequal start so that the differential mode starts at once",
                 "* and the buffer's duty loop near its balance, not at a rail",
                 ".ic v(outp)=0 v(outn)={vdd} v(xbuf.vavg)={vdd/2} "
                 f"v(xbuf.vtrim)={trim}"]
    return body


def tune_deck(corner, band, vctrl_list, wave="tune.txt", seed_kick=True, step_ps=STEP_PS,
              start_ns=START_NS, measure_ns=MEASURE_NS, settle_ns=SETTLE_NS, vtrim=None):
    """Deck of ge_vco + ge_obuf + loads stepping vctrl; returns (deck, windows).

    vtrim: the buffer duty loop's starting trim voltage (VDD/2 if None).
    """
    if not 0 <= band < BANDS:
        raise ValueError(f"band {band} outside 0..{BANDS - 1}")
    pwl, windows, stop = staircase(vctrl_list, start_ns, measure_ns, settle_ns)
    body = ring_body(corner, band, pwl, "* band bits through kit buffers", seed_kick, vtrim)
    body += [
        f".tran {step_ps:g}p {stop * 1e9:.3f}n 0 {step_ps:g}p",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {wave} v(clk_out) v(outp) v(outn) i(VDDV) i(VDDO) v(xvco.vring) "
        "v(xbuf.vtrim) v(xbuf.vavg) v(ldiv)",
        ".endc",
    ]
    return deck(f"ge_vco band {band} tuning", corner, "\n".join(body)), windows


# ----------------------------------------------------------------------------
# measurement
# ----------------------------------------------------------------------------
def window_figures(t, clk, vdd, windows, ivco=None, ibuf=None, vring=None, vtrim=None):
    """Frequency (Hz), duty (share) and supply powers (W) in each window.

    With vtrim (the buffer's duty trim), each row holds its mean and its
    value at the window's end as well.
    """
    out = []
    level = vdd / 2
    rises = measure.crossings(t, clk, level, "rise")
    for start, stop in windows:
        edges = rises[(rises >= start) & (rises <= stop)]
        if edges.size < 3:
            raise measure.MeasureError(
                f"only {edges.size} rising edges in {start * 1e9:.1f}..{stop * 1e9:.1f} ns")
        freq = measure.frequency_lsq(edges)
        inside = (t >= start) & (t <= stop)
        share = measure.duty(t[inside], clk[inside], level)
        row = {"freq": freq, "duty": share}
        if vring is not None:
            row["vring"] = float(np.mean(vring[inside]))
        if vtrim is not None:
            row["vtrim"] = float(np.mean(vtrim[inside]))
            row["vtrim_end"] = float(vtrim[inside][-1])
        if ivco is not None:
            # ngspice's source current is negative when it delivers power
            row["p_vco"] = -measure.average_power(t, ivco, vdd, edges[0], edges[-1])
            row["p_buf"] = -measure.average_power(t, ibuf, vdd, edges[0], edges[-1])
        out.append(row)
    return out


def _corner(corner, folder):
    if isinstance(corner, Corner):
        return corner
    return Corner(folder=folder, corner=corner)


def sweep(corner, band, vctrl_list, folder=None, step_ps=None, start_ns=START_NS,
          measure_ns=MEASURE_NS, settle_ns=SETTLE_NS, vtrim=None, div_delay=False):
    """Figures (freq, duty, p_vco, p_buf, vring, vtrim) at each vctrl of one band.

    Runs at a 20 ps step, and again at a finer one when the ring turns out
    faster than 50 steps a cycle allows. measure_ns and settle_ns: one value,
    or one a step (see staircase); vtrim: the duty loop's starting trim;
    div_delay: each row also holds the loading ge_div's delay (divider_delay).
    """
    vctrl_list = [float(v) for v in vctrl_list]
    if not vctrl_list:
        raise ValueError("no vctrl values")
    cor = _corner(corner, folder)
    run_folder = Path(folder) if folder else cor.folder
    step = float(step_ps or STEP_PS)
    for _ in range(3):
        rows = _sweep_once(cor, band, vctrl_list, run_folder, step,
                           dict(start_ns=start_ns, measure_ns=measure_ns,
                                settle_ns=settle_ns, vtrim=vtrim), div_delay)
        fastest = max(row["freq"] for row in rows)
        if fastest * 50 * step * 1e-12 <= 1.0:
            return rows
        step = float(np.floor(1e12 / (50 * fastest)))
    raise SimError(f"band {band}: no step gives 50 points a cycle")


def _sweep_once(cor, band, vctrl_list, run_folder, step, timing, div_delay=False):
    name = f"vco_b{band:02d}_{timing['start_ns']:g}_" + "_".join(f"{v:.3f}" for v in vctrl_list)
    if len(name) >= 60 or timing["vtrim"] is not None or np.ndim(timing["measure_ns"]):
        name = f"vco_b{band:02d}_{zlib.crc32((name + repr(timing)).encode()):08x}"
    wave = f"{name}.txt"
    with _DECK_LOCK:
        text, windows = tune_deck(cor, band, vctrl_list, wave, step_ps=step, **timing)
    run(text, run_folder, name)
    data = read_wrdata(run_folder / wave)
    try:
        rows = window_figures(data["time"], data["v(clk_out)"], cor.vdd, windows,
                              data["i(vddv)"], data["i(vddo)"], data.get("v(xvco.vring)"),
                              data.get("v(xbuf.vtrim)"))
    except measure.MeasureError as exc:
        raise SimError(f"{name}: {exc}") from exc
    if div_delay:
        delay = divider_delay(data["time"], data["v(clk_out)"], data["v(ldiv)"], cor.vdd)
        for row in rows:
            row["div_delay"] = delay
    return rows


def divider_delay(t, clk, div, vdd):
    """clk_out to div delay of the loading ge_div, from its edges after the first.

    The first divider edge follows the power-up state, not a whole count, so it
    is left out; None when the run holds no later divider edge.
    """
    div_edges = measure.crossings(t, div, vdd / 2, "rise")[1:]
    if div_edges.size == 0:
        return None
    return loop_measure.clock_to_divider(measure.crossings(t, clk, vdd / 2, "rise"), div_edges)


# ----------------------------------------------------------------------------
# band chain: several bands in one transient at one vctrl
# ----------------------------------------------------------------------------
# A band switch settles within two ring periods (vring's tau is under 1 ns,
# the header mirror's gate pg does not move): at tt, band 0 to 1 at 0.45 V,
# the periods after the switch read -1.1, -0.1, -0.03 and 0% from settled.
CHAIN_START_NS = 8.0     # first band: start-up from the operating point (0.05% by 7 ns at tt)
CHAIN_SKIP = 2           # rising edges after a band switch left out of the window
CHAIN_PERIODS = 3        # whole periods in each band's window
CHAIN_BAND_NS = 200.0    # a band that gives too few edges in this time fails the run
CHAIN_STEPS_A_CYCLE = 50  # tool notes: 50 steps an output cycle for frequency


def chain_step(freq):
    """Largest whole-ps step giving CHAIN_STEPS_A_CYCLE a cycle at freq (+2%)."""
    if not freq > 0:
        raise ValueError(f"frequency {freq} must be positive")
    return float(np.floor(1e12 / (CHAIN_STEPS_A_CYCLE * 1.02 * freq)))


def chain_control(bands, vdd, skip=CHAIN_SKIP, periods=CHAIN_PERIODS, start_ns=CHAIN_START_NS,
                  band_ns=CHAIN_BAND_NS, first_period_ns=1.0):
    """Control lines that run each band until it has given its window's edges.

    ngspice stops, counts clk_out's rising edges since the band began (the
    first band: since start_ns), and runs on by the edges still missing times
    the last period estimate; with skip + periods + 1 edges (periods + 1 for
    the first band) it sets the next band's bits on the DC sources behind the
    band buffers and prints the switch time as chain_swN.
    """
    level = vdd / 2
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             f"stop when time > {start_ns * 1e-9:.6e}", "run",
             f"let tp = {first_period_ns * 1e-9:.6e}",
             "let tfrom = 0"]
    for i, band in enumerate(bands):
        need = periods + 1 + (0 if i == 0 else skip)
        origin = f"{start_ns * 1e-9:.6e}" if i == 0 else "tfrom"
        lines += [
            f"* band {band}: {need} rising edges",
            f"let tbeg = {origin}",
            "let cnt = 0",
            f"while cnt < {need}",
            "  let n = length(time)",
            "  let nm = n - 1",
            "  let nm2 = n - 2",
            f"  let hi = v(clk_out) gt {level:.4f}",
            "  let rs = hi[1,nm] gt hi[0,nm2]",
            "  let late = time[1,nm] gt tbeg",
            "  let cnt = mean(rs * late) * nm",
            "  let tnow = time[nm]",
            "  let tlast = vecmax(rs * late * time[1,nm])",
            "  if cnt > 1",
            "    let tfirst = vecmin(rs * late * time[1,nm] + (1 - rs * late))",
            "    let tp = (tlast - tfirst) / (cnt - 1)",
            "  end",
            "  if cnt < 1",
            "    let tlast = tbeg",
            "  end",
            f"  if tnow - tbeg > {band_ns * 1e-9:.6e}",
            "    break",
            "  end",
            f"  if cnt < {need}",
            "    * a quarter period past the last edge still missing, or, with more",
            "    * than one missing, past the one before it, to measure the period first",
            f"    let miss = {need} - cnt",
            "    if miss > 1",
            "      let miss = miss - 1",
            "    end",
            "    let tnext = tlast + tp * (miss + 0.25)",
            "    if tnext < tnow + 0.1 * tp",
            "      let tnext = tnow + 0.1 * tp",
            "    end",
            "    delete all",
            "    stop when time > $&tnext",
            "    resume",
            "  end",
            "end",
            "* the next band is slower by about a tenth",
            "let tp = 1.1 * tp",
            f"if cnt >= {need}",
            f"  let chain_sw{i} = tnow",
            f"  print chain_sw{i}",
            "end",
        ]
        if i + 1 < len(bands):
            nxt = bands[i + 1]
            for k in (3, 2, 1, 0):
                if (band >> k) & 1 != (nxt >> k) & 1:
                    lines.append(f"alter vbnd{k} dc={vdd if (nxt >> k) & 1 else 0:g}")
            lines.append("let tfrom = tnow")
    return lines


def chain_deck(corner, bands, vctrl, wave="chain.txt", step_ps=STEP_PS, vtrim=None):
    """Deck of ge_vco + ge_obuf + loads at one vctrl, stepping through bands.

    The loads, bias, supplies and vctrl's 1 kOhm are those of tune_deck; the
    band bits come from kit buffers whose DC sources the control script
    steps (chain_control), so each switch reaches the ring through a real
    driver's edges.
    """
    bands = [int(b) for b in bands]
    if not bands or any(not 0 <= b < BANDS for b in bands):
        raise ValueError(f"bands {bands} outside 0..{BANDS - 1}")
    body = ring_body(corner, bands[0], f"{float(vctrl):.4f}",
                     "* band bits through kit buffers; the control script steps their sources",
                     True, vtrim)
    body += [
        # the script ends the run; tstop only bounds it
        f".tran {step_ps:g}p {CHAIN_START_NS + CHAIN_BAND_NS * len(bands) + 10:.1f}n 0 {step_ps:g}p",
        *chain_control(bands, corner.vdd),
        f"wrdata {wave} v(clk_out) i(VDDV) i(VDDO) v(xvco.vring) v(xbuf.vtrim)",
        ".endc",
    ]
    return deck(f"ge_vco bands {' '.join(map(str, bands))} at {float(vctrl):.3f} V", corner,
                "\n".join(body))


def chain_windows(rises, switches, skip=CHAIN_SKIP, periods=CHAIN_PERIODS,
                  start_s=CHAIN_START_NS * 1e-9):
    """Measuring window (start, stop in s) of each band of a chain.

    rises: clk_out's rising edges; switches: the time each band ended (the
    last band's end too). A band's window runs from its skip + 1-th rising
    edge after its switch (the first band: its first edge after start_s) to
    its last edge before its own end, periods + 1 edges or more.
    """
    rises = np.asarray(rises, dtype=float)
    out, begin = [], start_s
    for i, end in enumerate(switches):
        if not end > begin:
            raise measure.MeasureError(f"band {i} of the chain ends at {end} before {begin}")
        edges = rises[(rises > begin) & (rises <= end)]
        first = 0 if i == 0 else skip
        if edges.size < first + periods + 1:
            raise measure.MeasureError(
                f"band {i} of the chain: {edges.size} rising edges, needs {first + periods + 1}")
        out.append((float(edges[first]) - 1e-13, float(edges[-1]) + 1e-13))
        begin = end
    return out


def chain(corner, bands, vctrl, folder=None, step_ps=None, vtrim=None):
    """Rows as sweep gives (freq, duty, p_vco, p_buf, vring, vtrim), one a band.

    One transient at vctrl runs the bands in the given order (chain_deck);
    each band's window holds CHAIN_PERIODS periods. Runs again at a finer
    step when a band turns out faster than 50 steps a cycle allow.
    """
    bands = [int(b) for b in bands]
    cor = _corner(corner, folder)
    run_folder = Path(folder) if folder else cor.folder
    step = float(step_ps or STEP_PS)
    for _ in range(3):
        rows = _chain_once(cor, bands, float(vctrl), run_folder, step, vtrim)
        fastest = max(row["freq"] for row in rows)
        if fastest * CHAIN_STEPS_A_CYCLE * step * 1e-12 <= 1.0:
            return rows
        step = chain_step(fastest)
    raise SimError(f"bands {bands}: no step gives {CHAIN_STEPS_A_CYCLE} points a cycle")


def _chain_once(cor, bands, vctrl, run_folder, step, vtrim):
    key = f"{bands} {vctrl:.4f} {step:g} {vtrim}"
    name = f"chain_b{bands[0]:02d}_b{bands[-1]:02d}_{zlib.crc32(key.encode()):08x}"
    wave = f"{name}.txt"
    with _DECK_LOCK:
        text = chain_deck(cor, bands, vctrl, wave, step, vtrim)
    values = run(text, run_folder, name)
    values = {k.split(".")[-1]: v for k, v in values.items()}
    switches = []
    for i, band in enumerate(bands):
        key = f"chain_sw{i}"
        if key not in values:
            raise SimError(f"{name}: band {band} gave too few edges within {CHAIN_BAND_NS:g} ns")
        switches.append(values[key])
    data = read_wrdata(run_folder / wave)
    t, clk = data["time"], data["v(clk_out)"]
    try:
        windows = chain_windows(measure.crossings(t, clk, cor.vdd / 2, "rise"), switches)
        rows = window_figures(t, clk, cor.vdd, windows, data["i(vddv)"], data["i(vddo)"],
                              data.get("v(xvco.vring)"), data.get("v(xbuf.vtrim)"))
    except measure.MeasureError as exc:
        raise SimError(f"{name}: {exc}") from exc
    for band, row, window in zip(bands, rows, windows):
        row["band"] = band
        row["window"] = window
    return rows


def tune(corner, band, vctrl_list, folder=None):
    """Output frequencies (Hz) of ge_vco + ge_obuf at each vctrl of one band."""
    return [row["freq"] for row in sweep(corner, band, vctrl_list, folder, step_hint(band))]


def step_hint(band):
    """First time step (ps) for a band: the fast bands pass 1 GHz."""
    return 14.0 if band < 4 else STEP_PS


def worst_duty(shares):
    """The duty share farthest from one half."""
    shares = [float(x) for x in shares]
    if not shares or not all(np.isfinite(shares)) or not all(0 < x < 1 for x in shares):
        raise ValueError(f"duty shares must be in (0, 1): {shares}")
    return max(shares, key=lambda x: abs(x - 0.5))


# ----------------------------------------------------------------------------
# band choice
# ----------------------------------------------------------------------------
def overlaps(curves):
    """Overlap of adjacent bands as a share of the slower band's span.

    curves: {band: (f_at_low_vctrl, f_at_high_vctrl)}; band code up is slower.
    Returns {band: share} for each band and the next slower one.
    """
    if len(curves) < 2:
        raise ValueError("need two or more bands")
    out = {}
    for band in sorted(curves)[:-1]:
        fast_lo, fast_hi = curves[band]
        slow_lo, slow_hi = curves[band + 1] if band + 1 in curves else (None, None)
        if slow_lo is None:
            raise ValueError(f"band {band + 1} missing")
        if not (fast_hi > fast_lo and slow_hi > slow_lo):
            raise ValueError(f"band {band} or {band + 1} does not rise with vctrl")
        out[band] = (slow_hi - fast_lo) / (slow_hi - slow_lo)
    return out


def vctrl_for(f_target, vctrl, freq):
    """vctrl giving f_target, by linear interpolation on a rising curve."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.size < 2 or vctrl.shape != freq.shape:
        raise ValueError("need two or more equal-length points")
    if np.any(np.diff(vctrl) <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("vctrl and frequency must both rise")
    if not freq[0] <= f_target <= freq[-1]:
        raise ValueError(f"{f_target:.4g} Hz outside {freq[0]:.4g}..{freq[-1]:.4g}")
    return float(np.interp(f_target, freq, vctrl))


def pick_band(curves, f_target):
    """The band whose three-point curve reaches f_target nearest mid-range.

    curves: {band: (vctrl list, freq list)}. Returns (band, vctrl) or raises.
    """
    mid = 0.5 * (VCTRL_LOW + VCTRL_HIGH)
    best = None
    for band, (vc, fr) in curves.items():
        try:
            v = vctrl_for(f_target, vc, fr)
        except ValueError:
            continue
        if best is None or abs(v - mid) < abs(best[1] - mid):
            best = (band, v)
    if best is None:
        raise ValueError(f"no band reaches {f_target / 1e6:.1f} MHz")
    return best


def step_for(freq):
    """Largest whole-ps step giving 50 a cycle at freq (+2%), STEP_PS at most."""
    if not freq > 0:
        raise ValueError(f"frequency {freq} must be positive")
    return float(min(STEP_PS, np.floor(1e12 / (50 * 1.02 * freq))))


def next_probes(lo, hi, measured, f_target):
    """Up to two bands strictly between lo and hi to run next, side by side.

    measured: {band: frequency at mid-range vctrl}. With two measured bands,
    the band where f_target falls is estimated on log f, straight in the code
    (the bands' steps are about equal ratios), and it and the next are
    probed; else the interval's thirds. All inner bands when two or fewer.
    """
    inner = list(range(lo + 1, hi))
    if len(inner) <= 2:
        return inner
    if len(measured) >= 2:
        known = sorted(measured)
        # the two measured bands nearest the interval
        pair = sorted(known, key=lambda b: min(abs(b - lo), abs(b - hi)))[:2]
        b0, b1 = sorted(pair)
        f0, f1 = measured[b0], measured[b1]
        if f0 > f1 > 0:
            at = b0 + np.log(f0 / f_target) / np.log(f0 / f1) * (b1 - b0)
            first = int(np.clip(np.floor(at), lo + 1, hi - 2))
            return [first, first + 1]
    third = (hi - lo) / 3
    return sorted({int(round(lo + third)), int(round(lo + 2 * third))})


def vctrl_search(corner, band, f_target, v_start, kvco, folder=None, tolerance=0.005,
                 runs=4, progress=None):
    """vctrl at which one band gives f_target within tolerance, on single runs from DC.

    Each run is one vctrl of the band with ring, buffer and their loads
    (ge_div among them), its own time step for f_target, BISECT_START_NS of
    start-up and CHECK_MEASURE_NS of edges, so that the loading divider makes
    whole counts and its clk_out to div delay is read too. Secant steps from
    v_start, on kvco until two points give a rising slope. Returns the
    measured rows in order (vctrl, freq, div_delay, vring, p_vco), the last one
    within tolerance; SimError after `runs` runs without it.
    """
    cor = _corner(corner, folder)
    points, v = [], float(v_start)
    for _ in range(runs):
        row = sweep(cor, band, [v], folder, step_for(f_target), BISECT_START_NS,
                    CHECK_MEASURE_NS, div_delay=True)[0]
        row = dict(row, vctrl=v)
        points.append(row)
        if progress:
            progress(f"band {band} at {v:.4f} V: {row['freq'] / 1e6:.3f} MHz "
                     f"({(row['freq'] / f_target - 1) * 1e6:+.0f} ppm from "
                     f"{f_target / 1e6:.3f} MHz)")
        if abs(row["freq"] / f_target - 1) <= tolerance:
            return points
        if len(points) > 1 and points[-1]["vctrl"] != points[-2]["vctrl"]:
            slope = ((points[-1]["freq"] - points[-2]["freq"])
                     / (points[-1]["vctrl"] - points[-2]["vctrl"]))
            kvco = slope if slope > 0 else kvco
        v = float(np.clip(v + (f_target - row["freq"]) / kvco, 0.0, cor.vdd))
    raise SimError(f"band {band}: no vctrl within {tolerance:.1e} of {f_target / 1e6:.1f} MHz "
                   f"(last {points[-1]['freq'] / 1e6:.3f} MHz)")


def point(corner, band, vctrl, folder=None):
    """One band's frequency at one vctrl, settled: its own run from DC (not a staircase
    step, whose ring is still moving 5 ns after the step)."""
    return sweep(corner, band, [float(vctrl)], folder, step_hint(band))[0]["freq"]


def find_band(corner, f_target, folder=None, tolerance=0.005, progress=None):
    """Band and vctrl that give f_target, nearest mid-range of vctrl.

    Narrows the bands on their frequency at mid-range vctrl (bands fall
    monotonically with code), two bands a round side by side (next_probes),
    to the two neighbouring bands either side of f_target; reads those two at
    the vctrl ends, each end in its own run from DC (point), interpolates on
    the three-point curve, then checks by one run (refined by secant steps,
    vctrl_search) to within tolerance. Returns band, vctrl, kvco_hz_per_v,
    freq (the checked run) and the chosen band's measured curve as curve_v
    (V) and curve_f (Hz). progress(text), if given, hears of each run.
    """
    cor = _corner(corner, folder)
    mid_v = 0.5 * (VCTRL_LOW + VCTRL_HIGH)
    mid_f = {}
    say = progress or (lambda text: None)

    def at_mid(band):
        if band not in mid_f:
            mid_f[band] = sweep(cor, band, [mid_v], folder, step_hint(band),
                                BISECT_START_NS, BISECT_MEASURE_NS)[0]["freq"]
            say(f"band search: band {band} at {mid_v:.2f} V: {mid_f[band] / 1e6:.1f} MHz")
        return mid_f[band]

    lo, hi = 0, BANDS - 1
    with ThreadPoolExecutor(2) as pool:
        while hi - lo > 1:
            probes = next_probes(lo, hi, mid_f, f_target)
            for band, freq in zip(probes, pool.map(at_mid, probes)):
                if freq > f_target:
                    lo = max(lo, band)
                else:
                    hi = min(hi, band)

    def end(job):
        band, v = job
        if v == mid_v:
            return at_mid(band)
        freq = point(cor, band, v, folder)
        say(f"band search: band {band} at {v:.2f} V: {freq / 1e6:.1f} MHz")
        return freq

    # the ends, and the middle of a band that the narrowing never ran (band 0 or 15)
    jobs = [(b, v) for b in (lo, hi) for v in (VCTRL_LOW, VCTRL_HIGH)]
    jobs += [(b, mid_v) for b in (lo, hi) if b not in mid_f]
    with ThreadPoolExecutor(2) as pool:
        ends = dict(zip(jobs, pool.map(end, jobs)))
    curves = {b: ([VCTRL_LOW, mid_v, VCTRL_HIGH],
                  [ends[(b, VCTRL_LOW)], at_mid(b), ends[(b, VCTRL_HIGH)]]) for b in (lo, hi)}
    band, v = pick_band(curves, f_target)
    vc, fr = curves[band]
    kvco = float(np.polyfit(vc, fr, 1)[0])
    row = vctrl_search(cor, band, f_target, v, kvco, folder, tolerance, progress=progress)[-1]
    if row["div_delay"] is None:
        raise SimError(f"band {band}: no whole divider count in the last oscillator run")
    return {"band": band, "vctrl": row["vctrl"], "kvco_hz_per_v": kvco, "freq": row["freq"],
            "curve_v": [float(x) for x in vc], "curve_f": [float(x) for x in fr],
            "div_delay": row["div_delay"]}
