# ============================================================================
# jitter.py: phase noise and jitter by source, ISF and .noise
# ============================================================================
"""Random jitter of the locked clock at 810 MHz, estimated by source.

ngspice has no periodic noise analysis and its devices are silent in
transient, so every figure here is an estimate from the ring's impulse
sensitivity function (ISF) and from device noise densities (.noise), shaped
by the loop's transfers with the model's open-loop gain.

The band, vctrl and tuning curve come from the model bench's curves of the
same ring deck when it passes them (op), else from the band search
(vco_char.find_band); with the model's curves, the kick-free run's own
frequency must lie within 0.5% of 810 MHz (else vctrl moves by a secant step
and the ISF runs again), the band search's tolerance. The ISF
of outp comes from 24 charge kicks in one transient against a kick-free run
(phase read from the outp - outn crossings); the other ring nodes take it
moved by their own delay, and vring has its own from four kicks. .noise at
32 bias points of the cycle, with the ring's nodes held, weighs each node's
current by its ISF; the device contributions are split into the ring's own
devices, the control path (V-to-I, mirrors and ge_bias) and the rest. The
pump's output current and R1 come from .noise at the lock bias with vctrl
held, and the slicer's noise from .noise of ge_dtc at its decision point,
turned into time through the sine's slope.

Solver: ISF runs at reltol 1e-4 and a step of 1/100 of the cycle (12 ps),
trap; the 2 fC kicks repeat every fourth phase of the 5 fC ones, and their
rms difference (reported as isf_linearity) bounds the numerical and
non-linear error of the ISF. .noise runs on the sparse solver at default
tolerances (KLU gives wrong .noise), 5 points a decade.
"""
import argparse
import dataclasses
import json
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ge import lpf_char, measure, vco_char, vctrl_load
from ge.spice import ROOT, Corner, SimError, deck, read_wrdata, run, write_whole
from model import analysis, ge_model

# ----------------------------------------------------------------------------
# operating point and plan
# ----------------------------------------------------------------------------
F_OUT = 810e6
F_REF = 50e6
BAND_HZ = (10e3, 25e6)

# kicks: 24 phases of the cycle, 1/24 apart, one every 4 + 1/24 cycles; a ring
# node's kick has settled two cycles later (read over cycles 2 to 4)
KICKS = 24
KICK_CYCLES = 4 + 1 / KICKS
Q_KICK = 5e-15
# linearity: every fourth phase again at 2 fC, in a shorter run
Q_CHECK = 2e-15
CHECK_STRIDE = 4
# the supply node's ISF at four phases, one every 6 + 1/4 cycles; its kick
# decays in about 1 ns (read over cycles 4 to 6)
VRING_KICKS = 4
VRING_CYCLES = 6 + 1 / VRING_KICKS
Q_VRING = 5e-15
KICK_WIDTH = 20e-12
START_NS = 6.0
STEPS_PER_CYCLE = 100
# reltol 1e-4: a kick's shift is a few ps, read as a difference of two runs
RELTOL = 1e-4

RING_NODES = ("outp", "outn", "p1", "n1", "p2", "n2")
HELD_NODES = RING_NODES + ("vring",)
NOISE_POINTS = 32
WORKERS = 2


class JitterError(RuntimeError):
    """A jitter estimate that could not be made."""


def exposed_vco(netlist_text):
    """ge_vco's own body under the name ge_vco_nodes, its ring nodes and vring as ports.

    The decks reach the inner nodes through these ports (kicks, held nodes);
    the devices are the cell's as the netlist has them.
    """
    m = re.search(r"^\.subckt\s+ge_vco\s+(.*?)$(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise JitterError("ge_vco is missing from the netlist")
    ports = m.group(1).split()
    if [p.lower() for p in ports[-2:]] != ["outp", "outn"]:
        raise JitterError(f"ge_vco's ports end in {ports[-2:]}, not outp outn")
    body = m.group(2)
    for node in HELD_NODES[2:]:
        if not re.search(rf"\s{node}\s", body):
            raise JitterError(f"ge_vco has no node {node}")
    head = ".subckt ge_vco_nodes " + " ".join(ports + list(HELD_NODES[2:]))
    return f"{head}{body}.ends ge_vco_nodes\n"


def _vco_file(corner):
    """The exposed copy of ge_vco in the run folder."""
    text = "* ge_vco with its inner nodes as ports (written by ge/jitter.py)\n"
    text += exposed_vco(Path(corner.netlist).read_text())
    return write_whole(Path(corner.folder) / "ge_vco_nodes.spice", text)


# ----------------------------------------------------------------------------
# ring transient decks
# ----------------------------------------------------------------------------
def kick_schedule(t0, period, count, cycles, charge, node):
    """(node, time, charge) for count kicks from t0, one every cycles periods."""
    return [(node, t0 + k * cycles * period, charge) for k in range(count)]


def _kick_sources(kicks):
    """One PWL current source a node: triangles of base KICK_WIDTH holding each charge.

    A measurement stimulus inside the ring deck, not a stand-in between blocks.
    """
    lines = []
    by_node = {}
    for node, at, charge in sorted(kicks, key=lambda k: k[1]):
        by_node.setdefault(node, []).append((at, charge))
    for node, rows in by_node.items():
        half = KICK_WIDTH / 2
        points = ["0 0"]
        for at, charge in rows:
            peak = 2 * charge / KICK_WIDTH
            points += [f"{at - half:.6e} 0", f"{at:.6e} {peak:.6e}", f"{at + half:.6e} 0"]
        lines.append(f"IK{node} 0 {node} PWL({' '.join(points)})")
    return lines


def ring_circuit(corner, band, vct, exposed=True, what="vctrl at lock"):
    """ge_bias + ge_vco + ge_obuf with the SoC load: the circuit of the ring decks.

    vct: the VCT source's value (a DC level or a PWL staircase); exposed: ge_vco
    as ge_vco_nodes, its inner nodes as ports (the ISF decks), else ge_vco
    itself (the model bench's tuning curves); what: the comment on VCT.
    """
    bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
    vco = ("XVCO VDDV 0 vctrl ib band3 band2 band1 band0 outp outn p1 n1 p2 n2 vring "
           "ge_vco_nodes" if exposed else
           "XVCO VDDV 0 vctrl ib band3 band2 band1 band0 outp outn ge_vco")
    return [
        "* supplies: ring, buffer and logic apart",
        "VDDV VDDV 0 {vdd}",
        "VDDO VDDO 0 {vdd}",
        "VDDL VDDL 0 {vdd}",
        *vco_char.bias(corner),
        "* band bits through kit buffers",
        *vco_char._bit_drivers("bnd", bits, "band{}"),
        f"* {what}, 1 kOhm as the filter's series part",
        f"VCT vcs 0 {vct}",
        "RCT vcs vctrl 1k",
        vco,
        "* wire estimate, 50 um",
        "Cwoutp outp 0 5f",
        "* wire estimate, 50 um",
        "Cwoutn outn 0 5f",
        "XBUF VDDO 0 outp outn clk_out ge_obuf",
        "* wire estimate, 150 um",
        "Cwclk clk_out 0 15f",
        "* SoC load of the specification; ge_div and ge_dcm sit behind ge_obuf,",
        "* do not reach the ring, and would triple the run's time",
        "XLSOC clk_out 0 0 VDDL VDDL lsoc sky130_fd_sc_hd__clkbuf_16",
        "Cload clk_out 0 100f",
    ]


def ring_deck(corner, band, vctrl, stop, wave, kicks=(), step=None):
    """ge_bias + ge_vco + ge_obuf with the SoC load, vctrl held, charge kicks on any held node."""
    step = step or 1 / (F_OUT * STEPS_PER_CYCLE)
    lines = ring_circuit(corner, band, f"{vctrl:.5f}")
    if kicks:
        lines.append("* charge kicks: the ISF's stimulus")
        lines += _kick_sources(kicks)
    lines += [
        "* unequal start so that the differential mode starts at once",
        ".ic v(outp)=0 v(outn)={vdd} v(xbuf.vavg)={vdd/2} v(xbuf.vtrim)={vdd/2}",
        f".option method=trap reltol={RELTOL:g}",
        f".tran {step:.4e} {stop:.5e} 0 {step:.4e}",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata " + wave + " " + " ".join(f"v({n})" for n in HELD_NODES),
        ".endc",
    ]
    return deck(f"ge_vco band {band} ISF run", corner, "\n".join(lines),
                extra_includes=[_vco_file(corner)])


# ----------------------------------------------------------------------------
# ISF from kicked and kick-free runs
# ----------------------------------------------------------------------------
def rising_crossings(t, plus, minus):
    """Rising zero crossings of plus - minus."""
    return measure.crossings(t, np.asarray(plus) - np.asarray(minus), 0.0, "rise")


def kick_phases(free_rises, kick_times):
    """Each kick's phase (0..1) in the kick-free run's cycle, from its rising crossing."""
    free_rises = np.asarray(free_rises, dtype=float)
    out = []
    for at in kick_times:
        k = np.searchsorted(free_rises, at) - 1
        if k < 0 or k + 1 >= free_rises.size:
            raise JitterError(f"kick at {at * 1e9:.3f} ns outside the run's crossings")
        out.append((at - free_rises[k]) / (free_rises[k + 1] - free_rises[k]))
    return np.asarray(out)


def phase_shifts(free_rises, kicked_rises, kick_times, period, settle=2, average=2,
                 run_kicks=None):
    """Phase shift (rad, positive = advanced) that each kick leaves on the crossings.

    The shift is the kicked run's crossing time less the kick-free run's, read
    from the last `average` crossings before the next kick (at least `settle`
    periods after this one), less the same read just before this kick.
    run_kicks: every kick of the kicked run (kick_times if None), which bound
    each kick's window.
    """
    free = np.asarray(free_rises, dtype=float)
    kicked = np.asarray(kicked_rises, dtype=float)
    times = np.sort(np.asarray(kick_times, dtype=float))
    if free.size < 4 or kicked.size < 4:
        raise JitterError("too few crossings in the ISF runs")
    count = min(free.size, kicked.size)
    if abs(free.size - kicked.size) > 1:
        raise JitterError(f"{free.size} crossings in the kick-free run, {kicked.size} kicked")
    free, kicked = free[:count], kicked[:count]
    delta = kicked - free
    if np.max(np.abs(delta)) > period / 4:
        raise JitterError("the kicked run's crossings drift over a quarter period: "
                          "kicks too large or runs paired wrongly")
    # a window holds a crossing only if it falls there in both runs
    late, early = np.maximum(free, kicked), np.minimum(free, kicked)
    bounds = np.sort(np.asarray(times if run_kicks is None else run_kicks, dtype=float))
    out = []
    for at in times:
        later = bounds[bounds > at + KICK_WIDTH]
        end = later[0] if later.size else free[-1] + period / 2
        before = delta[late < at - KICK_WIDTH][-average:]
        after = delta[(early > at + settle * period) & (late < end - KICK_WIDTH)][-average:]
        if before.size < average or after.size < average:
            raise JitterError(f"kick at {at * 1e9:.3f} ns: too few crossings around it")
        out.append(-2 * np.pi * (after.mean() - before.mean()) / period)
    return np.asarray(out)


def isf_table(phases, shifts, charge):
    """ISF (rad/C) sorted by phase, as (phase, h)."""
    phases = np.asarray(phases, dtype=float) % 1.0
    order = np.argsort(phases)
    if charge <= 0:
        raise JitterError("kick charge must be positive")
    return phases[order], np.asarray(shifts, dtype=float)[order] / charge


def isf_at(table, phase):
    """The ISF at any phase, by periodic linear interpolation."""
    ph, h = table
    return np.interp(np.asarray(phase, dtype=float) % 1.0, ph, h, period=1.0)


def node_delays(t, wave, start, stop):
    """Each ring node's delay (share of a cycle) after outp, from mid-swing rising crossings."""
    inside = (t >= start) & (t <= stop)
    out = {}
    ref = None
    for node in RING_NODES:
        v = wave[f"v({node})"]
        level = 0.5 * (v[inside].max() + v[inside].min())
        rises = measure.crossings(t[inside], v[inside], level, "rise")
        if rises.size < 3:
            raise JitterError(f"{node} has too few edges for its delay")
        if ref is None:
            ref = rises
            period = float(np.mean(np.diff(rises)))
        k = np.searchsorted(rises, ref[1])
        out[node] = float(((rises[k] - ref[1]) / period) % 1.0)
    return out


def ring_isf(outp_table, vring_table, delays, phase):
    """{node: h(phase)} for every held node: outp's ISF moved by each node's delay."""
    out = {node: float(isf_at(outp_table, phase - delays[node])) for node in RING_NODES}
    out["vring"] = float(isf_at(vring_table, phase))
    return out


def bias_points(t, wave, rise, period, count=NOISE_POINTS):
    """Held-node voltages at count phases of the cycle that starts at rise."""
    points = []
    for j in range(count):
        at = rise + j * period / count
        points.append({n: float(np.interp(at, t, wave[f"v({n})"])) for n in HELD_NODES})
    return points


def isf_plan(freq):
    """Kick schedules (outp 5 fC, vring, outp 2 fC) and the runs: (name, kicks, stop)."""
    period = 1.0 / freq
    t0 = START_NS * 1e-9 + 0.37 * period
    main = kick_schedule(t0, period, KICKS, KICK_CYCLES, Q_KICK, "outp")
    vring_t0 = t0 + KICKS * KICK_CYCLES * period
    supply = kick_schedule(vring_t0, period, VRING_KICKS, VRING_CYCLES, Q_VRING, "vring")
    stop = vring_t0 + VRING_KICKS * VRING_CYCLES * period + period
    check_cycles = 4 + CHECK_STRIDE / KICKS  # the phases of every fourth kick
    check = kick_schedule(t0, period, KICKS // CHECK_STRIDE, check_cycles, Q_CHECK, "outp")
    check_stop = t0 + (KICKS // CHECK_STRIDE) * check_cycles * period + period
    jobs = [("isf_free", [], stop), ("isf_kick", main + supply, stop),
            ("isf_check", check, check_stop)]
    return main, supply, check, jobs


def isf_runs(corner, band, vctrl, freq, folder):
    """Kick-free, 5 fC and 2 fC runs; returns the ISF tables, delays and bias points."""
    main, supply, check, jobs = isf_plan(freq)
    # decks written one at a time, run two at a time
    decks = [(name, ring_deck(corner, band, vctrl, end, f"{name}.txt", kicks))
             for name, kicks, end in jobs]

    def one(job):
        name, text = job
        run(text, folder, name)
        return name, read_wrdata(Path(folder) / f"{name}.txt")

    with ThreadPoolExecutor(WORKERS) as pool:
        waves = dict(pool.map(one, decks))
    return isf_from_waves(waves, main, supply, check)


def isf_from_waves(waves, main, supply, check):
    """ISF tables, linearity, node delays and bias points from the three runs."""
    free = waves["isf_free"]
    rises = {name: rising_crossings(w["time"], w["v(outp)"], w["v(outn)"])
             for name, w in waves.items()}
    period_run = float(np.mean(np.diff(rises["isf_free"][-20:])))

    run_kicks = {"isf_kick": [k[1] for k in main + supply], "isf_check": [k[1] for k in check]}

    def table(name, kicks, charge, settle):
        times = [k[1] for k in kicks]
        # the check run is shorter: pair the kick-free crossings within its span
        reference = rises["isf_free"]
        reference = reference[reference < rises[name][-1] + period_run / 2]
        shifts = phase_shifts(reference, rises[name], times, period_run, settle,
                              run_kicks=run_kicks[name])
        return isf_table(kick_phases(rises["isf_free"], times), shifts, charge)

    outp = table("isf_kick", main, Q_KICK, 2)
    vring = table("isf_kick", supply, Q_VRING, 4)
    small = table("isf_check", check, Q_CHECK, 2)
    big_there = isf_at(outp, small[0])
    linearity = float(np.sqrt(np.mean((small[1] - big_there) ** 2)) /
                      np.sqrt(np.mean(big_there ** 2)))
    t = free["time"]
    last = rises["isf_free"][-3]
    delays = node_delays(t, free, last - 4 * period_run, t[-1])
    return {
        "period": period_run, "outp": outp, "vring": vring, "check": small,
        "linearity": linearity, "delays": delays,
        "bias": bias_points(t, free, last, period_run),
    }


def node_check(corner, band, vctrl, freq, isf, folder, nodes=("p1", "n2")):
    """rms difference (share of rms) between each node's own ISF and outp's moved by its delay.

    Eight 5 fC kicks a node, 1/8 of a cycle apart, in one run read against the
    kick-free run of isf_runs (in folder); a check of the symmetry that the
    noise decks assume, run on request.
    """
    period = 1.0 / freq
    t0 = START_NS * 1e-9 + 0.37 * period
    cycles = 4 + 1 / 8
    kicks = {node: kick_schedule(t0 + 8 * k * cycles * period, period, 8, cycles, Q_KICK, node)
             for k, node in enumerate(nodes)}
    every = [k for node in nodes for k in kicks[node]]
    stop = t0 + 8 * len(nodes) * cycles * period + period
    run(ring_deck(corner, band, vctrl, stop, "isf_nodes.txt", every), folder, "isf_nodes")
    free = read_wrdata(Path(folder) / "isf_free.txt")
    kicked = read_wrdata(Path(folder) / "isf_nodes.txt")
    free_rises = rising_crossings(free["time"], free["v(outp)"], free["v(outn)"])
    kicked_rises = rising_crossings(kicked["time"], kicked["v(outp)"], kicked["v(outn)"])
    reference = free_rises[free_rises < kicked_rises[-1] + isf["period"] / 2]
    out = {}
    for node in nodes:
        times = [k[1] for k in kicks[node]]
        own = phase_shifts(reference, kicked_rises, times, isf["period"],
                           run_kicks=[k[1] for k in every]) / Q_KICK
        moved = isf_at(isf["outp"], kick_phases(free_rises, times) - isf["delays"][node])
        out[node] = float(np.sqrt(np.mean((own - moved) ** 2)) / np.sqrt(np.mean(moved ** 2)))
    return out


# ----------------------------------------------------------------------------
# .noise output
# ----------------------------------------------------------------------------
NOISE_GRID = "dec 5 1e3 1e10"
FLICKER_SUFFIXES = (".1overf", "_1overf")


def read_raw(path):
    """An ngspice ASCII raw file: {vector name: values}."""
    path = Path(path)
    if not path.is_file():
        raise JitterError(f"missing noise output {path}")
    text = path.read_text()
    try:
        head, values = text.split("Values:\n", 1)
        points = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
        names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", head.split("Variables:\n", 1)[1], re.M)
        numbers = np.array(values.split(), dtype=float)
    except (ValueError, AttributeError, IndexError) as exc:
        raise JitterError(f"garbled noise output {path}: {exc}") from exc
    width = len(names) + 1
    if not names or points < 2 or numbers.size != points * width:
        raise JitterError(f"garbled noise output {path}: {numbers.size} numbers for "
                          f"{points} points of {len(names)} vectors")
    table = numbers.reshape(points, width)
    if np.any(table[:, 0] != np.arange(points)) or not np.all(np.isfinite(table)):
        raise JitterError(f"garbled noise output {path}")
    return {name: table[:, i + 1] for i, name in enumerate(names)}


def device_noise(vectors):
    """{device path: (total, flicker)} amplitude densities from a noise1 plot.

    A device's total is the vector that has a flicker part beside it.
    """
    out = {}
    for name in vectors:
        if not name.startswith(("onoise.", "onoise_")) or name.endswith(FLICKER_SUFFIXES):
            continue
        for suffix in FLICKER_SUFFIXES:
            if name + suffix in vectors:
                out[name[len("onoise."):]] = (vectors[name], vectors[name + suffix])
    if not out:
        raise JitterError("no device contributions in the noise output")
    return out


def split_flicker(total, flicker):
    """(white, flicker) amplitude densities of one device."""
    total = np.asarray(total, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    return np.sqrt(np.maximum(total ** 2 - flicker ** 2, 0.0)), flicker


# ----------------------------------------------------------------------------
# ring and control path: held nodes, .noise at bias points of the cycle
# ----------------------------------------------------------------------------
def subckts(text):
    """{name: (ports, device lines)} of every subcircuit in a netlist."""
    out = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I):
        lines = [ln.split() for ln in m.group(3).splitlines()
                 if ln.strip() and not ln.lstrip().startswith(("*", "+", "."))]
        out[m.group(1).lower()] = ([p.lower() for p in m.group(2).split()],
                                   [[w.lower() for w in ln] for ln in lines])
    return out


def ring_terminals(netlist_text):
    """{('x1', 'xmpp'): (drain node, source node)} of the ring stages, in ge_vco's nodes."""
    cells = subckts(netlist_text)
    if "ge_vco" not in cells or "ge_vco_stage" not in cells:
        raise JitterError("ge_vco or ge_vco_stage missing from the netlist")
    stage_ports, stage_lines = cells["ge_vco_stage"]
    out = {}
    for words in cells["ge_vco"][1]:
        if words[-1] != "ge_vco_stage":
            continue
        nodes = dict(zip(stage_ports, words[1:-1]))
        for dev in stage_lines:
            if dev[0].startswith("xm"):
                out[(words[0], dev[0])] = (nodes.get(dev[1], dev[1]), nodes.get(dev[3], dev[3]))
    if not out:
        raise JitterError("no ring stage devices found in ge_vco")
    return out


def classify(path):
    """'ring', 'control' or 'rest' from a device's instance path."""
    chain = path.split(".")[1:]
    if not chain:
        return "rest"
    if chain[0] == "xbias":
        return "control"
    if chain[0] != "xvco" or len(chain) < 2:
        return "rest"
    if re.fullmatch(r"x\d+", chain[1]) or chain[1].startswith("xb"):
        return "ring"
    return "control"


def ring_noise_deck(corner, band, vctrl, points, weights):
    """Held-node .noise deck: one analysis a bias point, output sum(h_k i_k).

    The ideal sources that hold the ring's nodes and vring at each bias point
    are the measuring technique of this deck (a periodic noise analysis that
    ngspice lacks), not a stand-in between blocks. Each source's current is
    weighed by its node's ISF through a CCVS chain, so the output is the
    phase slope dphi/dt (rad/s) that the device noise drives.
    """
    bits = [(band >> k) & 1 for k in (3, 2, 1, 0)]
    first = points[0]
    lines = [
        "VDDV VDDV 0 {vdd}",
        "VDDO VDDO 0 {vdd}",
        "VDDL VDDL 0 {vdd}",
        *vco_char.bias(corner),
        *vco_char._bit_drivers("bnd", bits, "band{}"),
        f"VCT vcs 0 DC {vctrl:.5f} AC 1",
        "RCT vcs vctrl 1k",
        "XVCO VDDV 0 vctrl ib band3 band2 band1 band0 outp outn p1 n1 p2 n2 vring ge_vco_nodes",
        "Cwoutp outp 0 5f",
        "Cwoutn outn 0 5f",
        "XBUF VDDO 0 outp outn clk_out ge_obuf",
        "Cwclk clk_out 0 15f",
        "XLSOC clk_out 0 0 VDDL VDDL lsoc sky130_fd_sc_hd__clkbuf_16",
        "Cload clk_out 0 100f",
        "* held nodes (measurement) and the ISF-weighted sum of their currents",
    ]
    previous = "0"
    for k, node in enumerate(HELD_NODES):
        lines.append(f"VH{node} {node} 0 DC {first[node]:.6f}")
        out = "phidot" if k == len(HELD_NODES) - 1 else f"ch{k}"
        lines.append(f"HC{node} {out} {previous} VH{node} {weights[0][node]:.6e}")
        previous = out
    control = [".control", "set filetype=ascii"]
    for j, (point, weight) in enumerate(zip(points, weights)):
        if j:
            for node in HELD_NODES:
                control.append(f"alter VH{node} dc={point[node]:.6f}")
                control.append(f"alter HC{node} gain={weight[node]:.6e}")
        control += [f"noise v(phidot) VCT {NOISE_GRID} 1", f"setplot noise{2 * j + 1}",
                    f"write ring_noise_{j:02d}.raw", "setplot const"]
    lines += control + [".endc"]
    return deck(f"ge_vco band {band} held-node noise", corner, "\n".join(lines),
                extra_includes=[_vco_file(corner)], solver="sparse")


def coherent_spectra(white, flicker, signs, at_carrier):
    """S of dphi/dt (rad^2/s^2/Hz) of one device from its amplitudes at each bias point.

    white, flicker: [point, frequency] amplitudes already weighed by the ISF
    (rad/s/sqrt(Hz)); signs: [point] sign of the device's effective ISF. The
    low-frequency noise enters through the cycle's mean of the weighed
    amplitude; white noise near the carrier's harmonics through the rest of
    its mean square (Parseval), read at the frequency index at_carrier.
    """
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    signs = np.asarray(signs, dtype=float)[:, None]
    base = np.mean(signs * white, axis=0) ** 2 + np.mean(signs * flicker, axis=0) ** 2
    up = (np.mean(white[:, at_carrier] ** 2) - np.mean(signs[:, 0] * white[:, at_carrier]) ** 2
          + np.mean(flicker[:, at_carrier] ** 2)
          - np.mean(signs[:, 0] * flicker[:, at_carrier]) ** 2)
    return base + max(up, 0.0)


def ring_noise(corner, band, vctrl, isf, folder):
    """Free-running L(f) (dBc/Hz, single sideband) of ring, control path and rest."""
    delays = isf["delays"]
    points = isf["bias"]
    phases = np.arange(len(points)) / len(points)
    weights = [ring_isf(isf["outp"], isf["vring"], delays, ph) for ph in phases]
    run(ring_noise_deck(corner, band, vctrl, points, weights), folder, "ring_noise")
    return ring_noise_read(corner, isf, folder)


def ring_noise_read(corner, isf, folder):
    """ring_noise's figures from its .noise output in folder."""
    points = isf["bias"]
    phases = np.arange(len(points)) / len(points)
    weights = [ring_isf(isf["outp"], isf["vring"], isf["delays"], ph) for ph in phases]
    tables = [read_raw(Path(folder) / f"ring_noise_{j:02d}.raw") for j in range(len(points))]
    freq = tables[0]["frequency"]
    devices = [device_noise(t) for t in tables]
    terminals = ring_terminals(Path(corner.netlist).read_text())
    carrier = int(np.argmin(np.abs(np.log(freq / F_OUT))))
    groups = {"ring": np.zeros_like(freq), "control": np.zeros_like(freq),
              "rest": np.zeros_like(freq)}
    control_power = np.zeros_like(freq)
    split = {"control_bias": np.zeros_like(freq), "control_vco": np.zeros_like(freq)}
    per_device = {}
    for name in devices[0]:
        rows = [d.get(name) for d in devices]
        if any(r is None for r in rows):
            raise JitterError(f"device {name} missing at some bias point")
        white = np.array([split_flicker(*r)[0] for r in rows])
        flick = np.array([split_flicker(*r)[1] for r in rows])
        chain = name.split(".")[1:]
        signs = np.ones(len(points))
        if len(chain) >= 3 and (chain[1], chain[2]) in terminals:
            drain, source = terminals[(chain[1], chain[2])]
            signs = np.array([np.sign(w.get(drain, 0.0) - w.get(source, 0.0)) or 1.0
                              for w in weights])
        group = classify(name)
        spectrum = coherent_spectra(white, flick, signs, carrier)
        groups[group] += spectrum
        if group == "control":
            control_power += rows[0][0] ** 2
            split["control_bias" if ".xbias." in f".{name}." else "control_vco"] += spectrum
            per_device[name] = spectrum
    groups.update(split)
    out = {g: db(s / (2 * np.pi * freq) ** 2 / 2) for g, s in groups.items()}
    mega = int(np.argmin(np.abs(np.log(freq / 1e6))))
    total = sum(per_device.values())[mega] if per_device else 1.0
    out["control_top"] = sorted(((float(v[mega] / total), k) for k, v in per_device.items()),
                                reverse=True)[:6]
    # the control path's current noise into vring, unweighed (A/sqrt(Hz))
    control_amps = np.sqrt(control_power) / abs(weights[0]["vring"])
    return freq, out, control_amps


# ----------------------------------------------------------------------------
# pump, filter and reference: .noise at the lock bias
# ----------------------------------------------------------------------------
ICP_TARGET = 20e-6
# both-on time of the pump in lock, as the spe bench read it at typical
BOTH_ON_S = 340e-12
SOURCE_OHMS = 500
REF_AMPLITUDE = 0.4


def _ports(netlist_text, cell):
    """A cell's ports, continuation lines included."""
    m = re.search(rf"^\.subckt\s+{cell}\s+(.*?)$((?:\n\+.*$)*)", netlist_text, re.M | re.I)
    if not m:
        raise JitterError(f"{cell} is missing from the netlist")
    words = (m.group(1) + " " + m.group(2).replace("\n+", " ")).split()
    return [p.lower() for p in words]


def icp_table(ports):
    """Pump current (A) of each icp code: 3 bits step 10..40 uA, 2 bits 10 uA a code."""
    bits = sorted((int(p[3:]) for p in ports if re.fullmatch(r"icp\d", p)), reverse=True)
    if len(bits) == 3:
        return [ua * 1e-6 for ua in ge_model.ICP_UA]
    if len(bits) == 2:
        return [10e-6, 20e-6, 30e-6, 40e-6]
    raise JitterError(f"ge_cp has {len(bits)} icp bits; 2 or 3 expected")


def icp_code(ports, target=ICP_TARGET, code=None):
    """(code, current) of the pump: the given code, else the one nearest target."""
    table = icp_table(ports)
    if code is not None:
        if not 0 <= int(code) < len(table):
            raise JitterError(f"icp code {code} outside 0..{len(table) - 1}")
        return int(code), table[int(code)]
    # ties go to the larger current
    code = min(range(len(table)), key=lambda c: (abs(table[c] - target), -table[c]))
    return code, table[code]


def _bias_for(consumer):
    """ge_bias (pd 0, psel 01) feeding one output; the others end in diodes."""
    lines = ["* bias from ge_bias, static bits through kit buffers"]
    lines += vco_char._bit_drivers("pwd", [0], "pd{}")
    lines += vco_char._bit_drivers("psl", [0, 1], "psel{}")
    lines.append("XBIAS VDDA 0 pd0 psel1 psel0 ib_dtc ib_cp ib_vco ib_buf ib_dcm vpre ge_bias")
    for pin in ("ib_dtc", "ib_cp", "ib_vco", "ib_buf", "ib_dcm"):
        if pin != consumer:
            lines.append(f"XT{pin} {pin} {pin} 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 "
                         "as=0.58 ad=0.58 ps=4.58 pd=4.58")
    return lines


def pump_deck(corner, vctrl, code=None):
    """ge_cp + ge_lpf at the lock bias with vctrl held: current noise into vctrl,
    pump idle and both on; the pump's ports are read from the netlist. code:
    the icp code (the one nearest ICP_TARGET if None)."""
    text = Path(corner.netlist).read_text()
    ports = _ports(text, "ge_cp")
    code, current = icp_code(ports, code=code)
    nodes = []
    drive = {}
    for port in ports:
        if port == "vdd":
            nodes.append("VDDA")
        elif port == "vss":
            nodes.append("0")
        elif port in ("up", "upb", "dn", "dnb"):
            nodes.append(port)
        elif port == "ib":
            nodes.append("ib_cp")
        elif re.fullmatch(r"icp\d", port):
            drive[port] = (code >> int(port[3:])) & 1
            nodes.append(port)
        elif re.fullmatch(r"ofs\d", port) or port == "hold":
            drive[port] = 0
            nodes.append(port)
        elif port in ("vpre", "vctrl"):
            nodes.append(port)
        else:
            raise JitterError(f"ge_cp port {port} is not known to the noise deck")
    lines = ["VDDA VDDA 0 {vdd}", "VDDL VDDL 0 {vdd}", *_bias_for("ib_cp"),
             "* static pump bits through kit buffers"]
    for port, bit in drive.items():
        lines.append(f"V{port}s {port}s 0 {'{vdd}' if bit else 0}")
        lines.append(f"X{port} {port}s 0 0 VDDL VDDL {port} sky130_fd_sc_hd__buf_2")
    lines.append("* PFD outputs, idle first (altered to both on)")
    for port, level in (("up", 0), ("upb", 1), ("dn", 0), ("dnb", 1)):
        lines.append(f"V{port}s {port}s 0 {corner.vdd if level else 0}")
        lines.append(f"X{port} {port}s 0 0 VDDL VDDL {port} sky130_fd_sc_hd__buf_2")
    lines += [
        "XCP " + " ".join(nodes) + " ge_cp",
        "XLPF vctrl 0 ge_lpf",
        "Cwvctrl vctrl 0 15f",
        "* vctrl held at lock (measurement); its current read through 1 Ohm",
        f"VHV vctrl 0 DC {vctrl:.5f}",
        "HIV inoise 0 VHV 1",
        "VAC acin 0 DC 0 AC 1",
        "RAC acin 0 1k",
        ".control",
        "set filetype=ascii",
        f"noise v(inoise) VAC {NOISE_GRID} 1",
        "setplot noise1",
        "write pump_idle.raw",
        "setplot const",
        f"alter Vups dc={corner.vdd}", "alter Vupbs dc=0",
        f"alter Vdns dc={corner.vdd}", "alter Vdnbs dc=0",
        f"noise v(inoise) VAC {NOISE_GRID} 1",
        "setplot noise3",
        "write pump_on.raw",
        ".endc",
    ]
    return deck("ge_cp + ge_lpf held-vctrl noise", corner, "\n".join(lines),
                solver="sparse"), current


def pump_noise(corner, vctrl, folder, code=None):
    """Current noise into vctrl (A^2/Hz): pump (duty-weighted) and R1, at icp code."""
    text, current = pump_deck(corner, vctrl, code)
    run(text, folder, "pump_noise")
    idle = device_noise(read_raw(Path(folder) / "pump_idle.raw"))
    on = device_noise(read_raw(Path(folder) / "pump_on.raw"))
    freq = read_raw(Path(folder) / "pump_idle.raw")["frequency"]
    duty = BOTH_ON_S * F_REF

    def total(table, keep):
        return sum(v[0] ** 2 for k, v in table.items() if keep(k))

    in_filter = lambda k: ".xlpf." in f".{k}."  # noqa: E731
    pump = (1 - duty) * total(idle, lambda k: not in_filter(k)) + \
        duty * total(on, lambda k: not in_filter(k))
    return freq, {"pump": pump, "r1": total(idle, in_filter)}, current


def dtc_deck(corner):
    """ge_dtc at its decision point (code 64 held by reset, sine at its crossing):
    noise at the first stage's output, referred to the crystal's source."""
    text = Path(corner.netlist).read_text()
    ports = _ports(text, "ge_dtc")
    nodes = []
    for port in ports:
        if port == "vdd":
            nodes.append("VDDA")
        elif port == "vss":
            nodes.append("0")
        elif port == "ib":
            nodes.append("ib_dtc")
        elif port in ("xin", "ref_dtc", "rst"):
            nodes.append(port)
        else:
            nodes.append("lo")
    lines = [
        "VDDA VDDA 0 {vdd}", "VDDL VDDL 0 {vdd}", *_bias_for("ib_dtc"),
        "* reset holds code 64 and trim 128; every other bit low, through kit buffers",
        "Vrsts rsts 0 {vdd}", "Xrst rsts 0 0 VDDL VDDL rst sky130_fd_sc_hd__buf_2",
        "Vlos los 0 0", "Xlo los 0 0 VDDL VDDL lo sky130_fd_sc_hd__buf_2",
        "* crystal's source behind its impedance, at the sine's crossing",
        "Vxo src 0 DC 0 AC 1",
        f"Rxo src xin {SOURCE_OHMS}",
        "Cwxin xin 0 10f",
        "XDTC " + " ".join(nodes) + " ge_dtc",
        "Cwref ref_dtc 0 20f",
        "XLPFD ref_dtc 0 0 VDDL VDDL pfd_in sky130_fd_sc_hd__inv_2",
        "XLCLK ref_dtc 0 0 VDDL VDDL clk_ref sky130_fd_sc_hd__buf_2",
        ".control",
        "set filetype=ascii",
        f"noise v(xdtc.oa, xdtc.ob) Vxo {NOISE_GRID}",
        "setplot noise1",
        "write dtc_noise.raw",
        ".endc",
    ]
    return deck("ge_dtc slicer noise", corner, "\n".join(lines), solver="sparse")


def slicer_jitter(freq, onoise, inoise, f_ref=F_REF, amplitude=REF_AMPLITUDE):
    """Single-sided PSD (s^2/Hz) of the slicer's edge-time noise below f_ref / 2.

    Output noise is referred to the source by the gain at f_ref (the sine's
    own frequency, above the input's high-pass); what lies above f_ref / 2
    folds into the band as a flat floor, the slicer deciding once a cycle.
    """
    freq = np.asarray(freq, dtype=float)
    onoise = np.asarray(onoise, dtype=float)
    inoise = np.asarray(inoise, dtype=float)
    if np.any(inoise <= 0) or np.any(onoise < 0):
        raise JitterError("noise densities must be positive")
    gain = np.exp(np.interp(np.log(f_ref), np.log(freq), np.log(onoise / inoise)))
    slope = 2 * np.pi * f_ref * amplitude
    above = freq >= f_ref / 2
    folded = np.trapezoid(onoise[above] ** 2, freq[above]) * 2 / f_ref
    return (onoise ** 2 + folded) / gain ** 2 / slope ** 2


def dtc_noise(corner, folder):
    run(dtc_deck(corner), folder, "dtc_noise")
    table = read_raw(Path(folder) / "dtc_noise.raw")
    return table["frequency"], slicer_jitter(table["frequency"], table["onoise_spectrum"],
                                             table["inoise_spectrum"])


# ----------------------------------------------------------------------------
# loop shaping: the model's open-loop gain (sampled, with its aliases)
# ----------------------------------------------------------------------------
def transfers(plant, n, icp_amp, kvco, f):
    """|H|^2 from each kind of source to the output phase, with G from the model.

    oscillator: phase of the free-running ring (high pass, 1 / (1 + G));
    vctrl: current into vctrl (rad/A), Z_F (2 pi K_vco / s) / (1 + G);
    reference: phase at the PFD's reference input (N G / (1 + G)).
    """
    f = np.asarray(f, dtype=float)
    # sampled in the first Nyquist band; above it (where G is small) continuous, as the
    # sampled gain repeats at multiples of f_ref
    inside = f < plant.f_ref / 2
    g = np.ones_like(f, dtype=complex)
    if np.any(inside):
        g[inside] = ge_model.open_loop_gain(plant, n, icp_amp, kvco, f[inside])
    if np.any(~inside):
        g[~inside] = ge_model.open_loop_gain(plant, n, icp_amp, kvco, f[~inside],
                                             sampled=False)
    s = 2j * np.pi * f
    z = ge_model.filter_impedance(plant, s)
    return {
        "oscillator": np.abs(1 / (1 + g)) ** 2,
        "vctrl": np.abs(z * 2 * np.pi * kvco / s / (1 + g)) ** 2,
        "reference": np.abs(n * g / (1 + g)) ** 2,
    }


# ----------------------------------------------------------------------------
# integration
# ----------------------------------------------------------------------------
def jitter_ps(freq, l_dbc, band=BAND_HZ, carrier=F_OUT):
    """rms jitter (ps) from single-sideband L(f) (dBc/Hz) over band: sqrt(2 int L) / w0.

    L is interpolated linearly in dB against log f on a fine grid.
    """
    freq = np.asarray(freq, dtype=float)
    l_dbc = np.asarray(l_dbc, dtype=float)
    if freq.size < 2 or freq.shape != l_dbc.shape or not np.all(np.isfinite(l_dbc)):
        raise JitterError("L(f) must be finite and as long as its frequencies")
    if np.any(np.diff(freq) <= 0):
        raise JitterError("frequencies must rise")
    if freq[0] > band[0] * 1.0001 or freq[-1] < band[1] * 0.9999:
        raise JitterError(f"L(f) covers {freq[0]:.3g}..{freq[-1]:.3g} Hz, not the band")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 4001)
    level = np.interp(np.log(grid), np.log(freq), l_dbc)
    phase_var = 2 * np.trapezoid(10 ** (level / 10), grid)
    return float(np.sqrt(phase_var) / (2 * np.pi * carrier) * 1e12)


def db(x):
    return 10 * np.log10(np.maximum(np.asarray(x, dtype=float), 1e-300))


# ----------------------------------------------------------------------------
# the estimate
# ----------------------------------------------------------------------------
SOURCES = ("ring", "control", "rest", "pump", "r1", "dtc")
LABELS = {
    "ring": "ring devices (ISF)",
    "control": "control path: V-to-I, mirrors, ge_bias (ISF)",
    "rest": "ge_obuf and drivers (ISF)",
    "pump": "ge_cp output current",
    "r1": "ge_lpf R1",
    "dtc": "ge_dtc slicer",
}


def _as_corner(corner):
    """A Corner; a name that signoff's environment holds takes its header and netlist."""
    if isinstance(corner, Corner):
        return corner
    env = os.environ
    if env.get("SIGNOFF_HEADER") and env.get("SIGNOFF_CORNER") == corner:
        return Corner(folder=Path(env.get("SIGNOFF_DIR", ".")) / "jitter")
    return Corner(folder=ROOT / "build" / f"jitter_{corner}", corner=corner)


OP_TOLERANCE = 0.005   # the band search's: the ISF run within 0.5% of F_OUT
OP_TRIES = 3


def operating_point(band, vctrl_list, freq_list):
    """Band, vctrl at F_OUT and the band's curve, as the band search returns them,
    from a measured curve (the model bench's). freq is F_OUT, which the ISF run checks."""
    volts = np.asarray(vctrl_list, dtype=float)
    freqs = np.asarray(freq_list, dtype=float)
    if volts.size < 2 or volts.shape != freqs.shape or np.any(np.diff(volts) <= 0) \
            or np.any(np.diff(freqs) <= 0):
        raise JitterError(f"band {band}: the curve needs two or more rising points")
    if not freqs[0] <= F_OUT <= freqs[-1]:
        raise JitterError(f"band {band} does not reach {F_OUT / 1e6:.0f} MHz")
    return {"band": int(band), "vctrl": float(np.interp(F_OUT, freqs, volts)), "freq": F_OUT,
            "kvco_hz_per_v": float(np.polyfit(volts, freqs, 1)[0]),
            "curve_v": [float(x) for x in volts], "curve_f": [float(x) for x in freqs]}


def isf_at_f_out(cor, op, folder, say=None):
    """ISF runs at op's band and vctrl, moved by secant steps on the band's curve
    until the kick-free run runs within OP_TOLERANCE of F_OUT; op's vctrl and
    freq are updated to the run's."""
    op = dict(op)
    for _ in range(OP_TRIES):
        isf = isf_runs(cor, op["band"], op["vctrl"], op["freq"], folder)
        f_run = 1 / isf["period"]
        if say:
            say(f"ISF run at vctrl {op['vctrl']:.4f} V: {f_run / 1e6:.2f} MHz")
        if abs(f_run / F_OUT - 1) <= OP_TOLERANCE:
            op["freq"] = f_run
            return op, isf
        op["vctrl"] = float(np.clip(op["vctrl"] + (F_OUT - f_run) / local_kvco(op), 0.0, cor.vdd))
    raise JitterError(f"band {op['band']}: the ISF run is not within {OP_TOLERANCE:.1%} of "
                      f"{F_OUT / 1e6:.0f} MHz after {OP_TRIES} runs (last {f_run / 1e6:.2f} MHz)")


def loop_plant(cor, op, plant=None, say=None):
    """The model's Plant for the loop at op: the band's curve, ge_lpf's R1, C1, C2
    and ge_vco's input capacitance on vctrl.

    plant: the model bench's (its filter, curves and c_in); without it the
    filter comes from an .ac run of ge_lpf (lpf_char) and the band's curve
    from op. Without a c_in, ge_vco's input is measured at op's band and
    vctrl (vctrl_load).
    """
    say = say or (lambda *a: None)
    if plant is None:
        values = lpf_char.filter_values(cor, cor.folder / "lpf")
        plant = ge_model.Plant(bands={op["band"]: (op["curve_v"], op["curve_f"])},
                               r1=values["r1"], c1=values["c1"], c2=values["c2"],
                               f_ref=F_REF, corner=cor.name)
    if op["band"] not in plant.bands:
        raise JitterError(f"band {op['band']} is not in the plant's curves")
    if not len(plant.c_in):
        c_in = vctrl_load.input_capacitance(cor, op["band"], op["vctrl"],
                                            cor.folder / "vctrl_load")
        say(f"ge_vco input on vctrl: {c_in * 1e15:.1f} fF (band {op['band']}, "
            f"{op['vctrl']:.3f} V)")
        plant = dataclasses.replace(plant, c_in=((op["vctrl"],), (c_in,)))
    plant.check()
    return plant


def icp_rule(plant, band):
    """The logic's icp code at F_OUT: the rule (model/icp_table.py) on the K_vco that the
    band search counts between the plant's vpre taps of psel 0 and 2."""
    return ge_model.icp_code_for(F_OUT / F_REF, analysis.kvco_search(plant, band))


def estimate(corner, log=None, check_nodes=False, op=None, plant=None):
    """Phase noise and jitter by source at F_OUT: an estimate from ISF and .noise.

    check_nodes: also kick p1 and n2 to check the ISF's symmetry (node_check).
    op: the band, vctrl and curve from measured tuning curves (operating_point);
    without it the band search finds them. plant: the model bench's Plant
    (filter, curves, ge_vco's input); without it loop_plant measures them.
    The loop runs as the chip runs it: icp from the logic's rule (icp_rule),
    K_vco of the band's measured segment at the lock's vctrl, and ge_vco's
    input capacitance at that vctrl beside ge_lpf's C2; the pump's .noise
    runs at the rule's code.
    """
    say = log or (lambda *a: None)
    cor = _as_corner(corner)
    folder = cor.folder
    started = time.time()
    if op is None:
        op = vco_char.find_band(cor, F_OUT, folder)
        say(f"band {op['band']}, vctrl {op['vctrl']:.4f} V, {op['freq'] / 1e6:.2f} MHz, "
            f"K_vco {op['kvco_hz_per_v'] / 1e6:.1f} MHz/V ({time.time() - started:.0f} s)")
        isf = isf_runs(cor, op["band"], op["vctrl"], op["freq"], folder)
    else:
        op, isf = isf_at_f_out(cor, op, folder, say)
        say(f"band {op['band']}, vctrl {op['vctrl']:.4f} V from the given curve, "
            f"K_vco {op['kvco_hz_per_v'] / 1e6:.1f} MHz/V")
    say(f"ISF: linearity {100 * isf['linearity']:.1f}% (2 against 5 fC), "
        f"free-running {1e-6 / isf['period']:.2f} MHz ({time.time() - started:.0f} s)")
    plant = loop_plant(cor, op, plant, say)
    code = icp_rule(plant, op["band"])
    with ThreadPoolExecutor(WORKERS) as pool:
        ring_job = pool.submit(ring_noise, cor, op["band"], op["vctrl"], isf, folder)
        pump_job = pool.submit(pump_noise, cor, op["vctrl"], folder, code)
        freq, free, control_amps = ring_job.result()
        pump_freq, vctrl_noise, _ = pump_job.result()
    # the loop's gain at the current the chip's pump runs: the plant's, from ge_bias's
    # ib_cp at the corner (the pump deck itself runs on ge_bias)
    icp = plant.icp_amps[code]
    dtc_freq, dtc_time = dtc_noise(cor, folder)
    say(f".noise done ({time.time() - started:.0f} s)")
    for other in (pump_freq, dtc_freq):
        if other.shape != freq.shape or np.any(np.abs(other / freq - 1) > 1e-9):
            raise JitterError("noise decks ran on different frequency grids")

    lock = plant.at_lock(op["vctrl"])
    result = combine(op, freq, free, control_amps, vctrl_noise, icp, dtc_time, lock)
    result.update({"icp_code": code, "c2_lpf": plant.c2, "c_vco": plant.c_vco(op["vctrl"]),
                   "kvco_search": analysis.kvco_search(plant, op["band"])})
    say(f"loop at {F_OUT / 1e6:.0f} MHz: icp code {code} ({icp * 1e6:.2f} uA) by the rule "
        f"(N {F_OUT / F_REF:.2f}, K_vco at the band search {result['kvco_search'] / 1e6:.1f} "
        f"MHz/V); K_vco at the lock's vctrl {op['vctrl']:.4f} V {result['kvco'] / 1e6:.1f} "
        f"MHz/V (the segment's slope); R1 {lock.r1 / 1e3:.2f} kOhm, C1 {lock.c1 * 1e12:.3f} "
        f"pF, C2 {plant.c2 * 1e12:.3f} pF + ge_vco's input {result['c_vco'] * 1e12:.3f} pF "
        f"= {lock.c2 * 1e12:.3f} pF; f_c {result['bandwidth_hz'] / 1e6:.3f} MHz, margin "
        f"{result['phase_margin_deg']:.1f} deg")
    if check_nodes:
        result["node_check"] = node_check(cor, op["band"], op["vctrl"], op["freq"], isf,
                                          folder)
    result.update({"isf_linearity": isf["linearity"], "isf_freq_hz": 1 / isf["period"],
                   "isf": isf, "seconds": time.time() - started, "corner": cor.name})
    return result


def on_grid(freq, values, grid, decibels=False):
    """Values moved to a finer grid: dB linearly in log f, densities in log-log."""
    values = np.asarray(values, dtype=float)
    if decibels:
        return np.interp(np.log(grid), np.log(freq), values)
    return np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(values, 1e-300))))


def local_kvco(op):
    """K_vco (Hz/V) of the band's measured segment that holds the lock's vctrl."""
    volts = np.asarray(op["curve_v"], dtype=float)
    freqs = np.asarray(op["curve_f"], dtype=float)
    if volts.size < 2 or volts.shape != freqs.shape or np.any(np.diff(volts) <= 0):
        raise JitterError("the band's curve needs two or more rising vctrl points")
    k = int(np.clip(np.searchsorted(volts, op["vctrl"]) - 1, 0, volts.size - 2))
    return float((freqs[k + 1] - freqs[k]) / (volts[k + 1] - volts[k]))


def combine(op, noise_freq, free_noise, control_amps, vctrl_noise_in, icp, dtc_noise_in,
            plant=None):
    """Each source shaped by the loop, integrated over the band.

    plant: the loop's filter (R1, C1 and C2 with ge_vco's input folded in,
    Plant.at_lock); ge_lpf's design values if None. icp: the pump current (A).
    The .noise grid (5 points a decade) is brought to 40 a decade before the
    loop's transfers are applied, so that their peaking near f_c is resolved.
    """
    freq = np.logspace(3, 8, 201)
    free = {k: on_grid(noise_freq, v, freq, True) for k, v in free_noise.items()
            if k != "control_top"}
    free["control_top"] = free_noise.get("control_top", [])
    vctrl_noise = {k: on_grid(noise_freq, v, freq) for k, v in vctrl_noise_in.items()}
    dtc_time = on_grid(noise_freq, dtc_noise_in, freq)
    control_amps = on_grid(noise_freq, control_amps, freq)
    n = F_OUT / F_REF
    plant = plant or ge_model.Plant(f_ref=F_REF)
    if plant.f_ref != F_REF or len(plant.c_in):
        raise JitterError("the loop's plant must run at F_REF with ge_vco's input in C2")
    kvco = local_kvco(op)
    shape = transfers(plant, n, icp, kvco, freq)
    loop = {
        "ring": free["ring"] + db(shape["oscillator"]),
        "control": free["control"] + db(shape["oscillator"]),
        "rest": free["rest"] + db(shape["oscillator"]),
        "pump": db(vctrl_noise["pump"] * shape["vctrl"] / 2),
        "r1": db(vctrl_noise["r1"] * shape["vctrl"] / 2),
        "dtc": db((2 * np.pi * F_REF) ** 2 * dtc_time * shape["reference"] / 2),
    }
    total = db(sum(10 ** (loop[k] / 10) for k in SOURCES))
    parts = {k: jitter_ps(freq, loop[k]) for k in SOURCES}
    cross, margin = ge_model.bandwidth_pm(plant, n, icp, kvco)

    def at_1m(curve):
        return float(np.interp(np.log(1e6), np.log(freq), curve))

    return {
        "freq": freq, "loop": loop, "free": free, "total": total,
        "jitter_ps": jitter_ps(freq, total),
        "parts_ps": parts,
        "l_1mhz_free": {k: at_1m(free[k]) for k in ("ring", "control", "rest", "control_bias",
                                                     "control_vco")},
        "control_top": free["control_top"],
        "l_1mhz_loop": {k: at_1m(v) for k, v in loop.items()},
        "control_current_1mhz": float(np.exp(at_1m(np.log(control_amps)))),
        "op": op, "icp": icp, "kvco": kvco, "n": n,
        "r1": plant.r1, "c1": plant.c1, "c2": plant.c2,
        "bandwidth_hz": cross, "phase_margin_deg": margin,
    }


def phase_noise_plot(result, path):
    """L(f) by source in the locked loop, with the free ring's sources dashed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    freq = result["freq"]
    # the sampled loop's transfers hold up to half the reference frequency
    keep = (freq >= 1e3) & (freq <= F_REF / 2)
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    colours = {}
    for key in SOURCES:
        line, = ax.semilogx(freq[keep], result["loop"][key][keep], lw=1.2,
                            label=f"{LABELS[key]}: {result['parts_ps'][key]:.2f} ps")
        colours[key] = line.get_color()
    ax.semilogx(freq[keep], result["total"][keep], "k", lw=2,
                label=f"total: {result['jitter_ps']:.2f} ps rms")
    for key in ("ring", "control"):
        ax.semilogx(freq[keep], result["free"][key][keep], ":", lw=1, color=colours[key],
                    label=f"{key}, free-running")
    ax.axvspan(*BAND_HZ, color="0.93", zorder=0)
    ax.set_ylim(-150, -50)
    ax.set_xlim(1e3, 3e7)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Phase noise at {F_OUT / 1e6:.0f} MHz, {result['corner']}: estimate from "
                 "ISF and .noise\n"
                 f"icp {result['icp'] * 1e6:.0f} uA (rule), K_vco {result['kvco'] / 1e6:.0f} MHz/V, "
                 f"C2 {result['c2'] * 1e12:.2f} pF with ge_vco's input, "
                 f"f_c {result['bandwidth_hz'] / 1e6:.2f} MHz", fontsize=8)
    ax.grid(alpha=0.3, which="both")
    ax.legend(fontsize=6, loc="lower left")
    fig.tight_layout()
    note = (f"ge/jitter.py at {result['corner']}: schematic ISF (charge kicks in ngspice "
            "transients) and .noise at bias points; jitter over 10 kHz to 25 MHz")
    fig.savefig(path, metadata={"Comment": note})
    plt.close(fig)
    return path


def jitter_figures(corner="tt", plot=None, op=None, log=None, plant=None):
    """Figures for the model bench: jitter_ps and its parts by source (an estimate from
    the ISF and .noise, schematic, typical), at the icp rule's code. plot: a PNG
    path to draw L(f) into; op: the operating point from the bench's tuning
    curves (operating_point); plant: the bench's Plant (filter, curves, c_in)."""
    result = estimate(corner, log=log, op=op, plant=plant)
    if plot:
        phase_noise_plot(result, plot)
    out = {"jitter_ps": result["jitter_ps"]}
    out.update({f"jitter_{k}_ps": v for k, v in result["parts_ps"].items()})
    out.update({f"l_1mhz_free_{k}_dbc": v for k, v in result["l_1mhz_free"].items()})
    out["control_current_1mhz_a"] = result["control_current_1mhz"]
    out["icp_ua"] = result["icp"] * 1e6
    out["k_vco_mhz_per_v"] = result["kvco"] / 1e6
    out["c2_pf"] = result["c2"] * 1e12
    out["loop_bandwidth_mhz"] = result["bandwidth_hz"] / 1e6
    out["phase_margin_deg"] = result["phase_margin_deg"]
    out["isf_linearity_pct"] = 100 * result["isf_linearity"]
    out["isf_run_mhz"] = result["isf_freq_hz"] / 1e6
    out["vctrl_v"] = result["op"]["vctrl"]
    out["wall_seconds"] = result["seconds"]
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="jitter at 810 MHz by source (estimate "
                                     "from ISF and .noise)")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", help="PNG of L(f) by source")
    parser.add_argument("--json", help="write the figures here as well")
    parser.add_argument("--check-nodes", action="store_true",
                        help="kick p1 and n2 too: their ISF against outp's moved")
    args = parser.parse_args(argv)
    try:
        result = estimate(args.corner, log=lambda m: print(m, file=sys.stderr, flush=True),
                          check_nodes=args.check_nodes)
    except (SimError, JitterError, measure.MeasureError, ValueError) as exc:
        print(f"jitter: {exc}", file=sys.stderr)
        return 1
    if args.plot:
        phase_noise_plot(result, args.plot)
    print("# estimate from the ISF and .noise (schematic), 10 kHz to 25 MHz, "
          f"{F_OUT / 1e6:.0f} MHz, {result['corner']}")
    print(f"jitter_ps = {result['jitter_ps']:.3f}")
    for key in SOURCES:
        print(f"jitter_{key}_ps = {result['parts_ps'][key]:.3f}")
    for key, value in result["l_1mhz_free"].items():
        print(f"l_1mhz_free_{key}_dbc = {value:.2f}")
    for key, value in result["l_1mhz_loop"].items():
        print(f"l_1mhz_loop_{key}_dbc = {value:.2f}")
    print(f"control_current_1mhz_a_per_rthz = {result['control_current_1mhz']:.4g}")
    for share, name in result["control_top"]:
        print(f"# control path at 1 MHz: {100 * share:5.1f}% {name}")
    print(f"loop_bandwidth_mhz = {result['bandwidth_hz'] / 1e6:.3f}")
    print(f"phase_margin_deg = {result['phase_margin_deg']:.1f}")
    print(f"icp_ua = {result['icp'] * 1e6:.1f}")
    print(f"icp_code = {result['icp_code']}")
    print(f"k_vco_mhz_per_v = {result['kvco'] / 1e6:.1f}")
    print(f"k_vco_search_mhz_per_v = {result['kvco_search'] / 1e6:.1f}")
    print(f"c2_pf = {result['c2'] * 1e12:.4f}")
    print(f"c_vco_pf = {result['c_vco'] * 1e12:.4f}")
    print(f"isf_linearity_pct = {100 * result['isf_linearity']:.2f}")
    print(f"isf_run_mhz = {result['isf_freq_hz'] / 1e6:.2f}")
    for node, share in result.get("node_check", {}).items():
        print(f"isf_node_check_{node}_pct = {100 * share:.2f}")
    print(f"band = {result['op']['band']}")
    print(f"vctrl_v = {result['op']['vctrl']:.4f}")
    print(f"wall_seconds = {result['seconds']:.0f}")
    if args.json:
        keep = {k: v for k, v in result.items() if k not in ("freq", "loop", "free", "total",
                                                              "isf")}
        Path(args.json).write_text(json.dumps(keep, indent=1, default=float))
    return 0


if __name__ == "__main__":
    sys.exit(main())
