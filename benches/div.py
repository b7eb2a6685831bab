#!/usr/bin/env python3
# ============================================================================
# div.py: divider counts with the modulus changing every cycle
# ============================================================================
"""ge_div driven like the loop drives it: clk through a kit clock buffer,
mod[4:0] from PWL sources through buf_2 cells, launched a fixed time after
each div edge. One run a case: it settles on the first word, its control
script takes the divider's last edge and launches every word from the next
one. Every cycle's input-edge count is compared with the word launched in the
cycle before.

Usage: python3 benches/div.py [corner] [--top GHZ] [--jobs N]
"""
import os
import random
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ge import spice                                    # noqa: E402
from ge.measure import MeasureError, average_power, crossings   # noqa: E402
from ge.div_measure import check_launches, check_moduli  # noqa: E402

EDGE = 50e-12                   # source edges into the kit buffers
LAUNCH = 10e-9                  # mod launch after each div edge, as the logic does
SETTLE_CYCLES = 3               # constant word before the first launch
# the count that ends the power-up edge can be far longer than the first word
# (28 periods at fs_hot before a run of 8s): room for one longest count
POWER_UP_PERIODS = 32

# top-speed case: 1.2 x the ring's highest frequency at each corner, from the
# osc bench (tt: the 2.0 GHz aim; ss_hot 1094, ff_cold 1661, sf_cold 1392,
# fs_hot 1133 MHz)
TOP_GHZ = {"tt": 2.0, "ss_hot": 1.31, "ff_cold": 2.0, "sf_cold": 1.67, "fs_hot": 1.36}


def log(text):
    print(text, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# word sequences
# ----------------------------------------------------------------------------
def cases(top_ghz):
    rng = random.Random(20261220)
    runs_15_16 = []
    while len(runs_15_16) < 20:
        runs_15_16 += [rng.choice((15, 16))] * rng.randint(1, 3)
    return [
        ("alternate_12_13", 0.600, [12, 13] * 6, True),
        ("random_12_13", 0.600, [rng.choice((12, 13)) for _ in range(14)], True),
        ("runs_15_16", 0.780, runs_15_16, True),
        ("random_19_20", 0.990, [rng.choice((19, 20)) for _ in range(14)], True),
        ("constant_8", 1.000, [8] * 6, False),
        ("constant_31", 1.000, [31] * 4, False),
        ("top_random", top_ghz, [rng.randint(8, 31) for _ in range(16)], False),
        ("top_8", top_ghz, [8] * 6, False),
    ]


# ----------------------------------------------------------------------------
# deck
# ----------------------------------------------------------------------------
def changing_bits(words):
    """mod bits that differ between any two words (4 down to 0)."""
    return [bit for bit in range(4, -1, -1) if len({(w >> bit) & 1 for w in words}) > 1]


def bit_sources(vdd, first, words, stop):
    """mod4..mod0 through buf_2 cells: a bit that changes has a PWL source that
    holds the first word until the control script sets its launches."""
    lines = []
    changing = changing_bits([first] + list(words))
    for bit in range(4, -1, -1):
        level = vdd * ((first >> bit) & 1)
        if bit in changing:
            source = f"src{bit}"
            lines.append(f"Vmod{bit} src{bit} 0 pwl(0 {level:.4f} {stop:.6e} {level:.4f})")
        else:
            # a bit that never changes is tied to the logic's supply or ground:
            # a source of its own, loaded by one gate alone, stopped ngspice
            # near 130 ns with "timestep too small" on its branch
            source = "vddb" if level else "0"
        lines.append(f"Xbuf{bit} {source} 0 0 vddb vddb mod{bit} sky130_fd_sc_hd__buf_2")
        lines.append(f"Cwmod{bit} mod{bit} 0 10f   $ wire estimate, 100 um")
    return lines


def launch_script(vdd, first, period, relative, words, settle, stop):
    """Control lines: run to settle, take the divider's last edge there, launch
    each word at its time after the next edge, run on.

    The launches hang on this run's own edges: a separate run to find the
    divider's phase can power up in another state, and its edges then place
    the launches off this run's edges."""
    lines = [
        f"stop when time > {settle:.6e}",
        "run",
        f"meas tran last_div when v(div)={vdd / 2:.4f} rise=last",
        # the next edge, from the constant first word
        f"let base = last_div + {first * period:.6e}",
    ]
    for i, rel in enumerate(relative):
        lines.append(f"let la{i} = base + {rel:.6e}")
        lines.append(f"let lb{i} = base + {rel + EDGE:.6e}")
    for bit in changing_bits([first] + list(words)):
        level = (first >> bit) & 1
        points = [f"0 {vdd * level:.4f}"]
        for i, word in enumerate(words):
            new = (word >> bit) & 1
            if new != level:
                points += [f"$&la{i} {vdd * level:.4f}", f"$&lb{i} {vdd * new:.4f}"]
                level = new
        points.append(f"{stop:.6e} {vdd * level:.4f}")
        lines.append(f"alter @vmod{bit}[pwl] = [ {' '.join(points)} ]")
    lines += ["delete all", "resume", "print base"]
    return lines


def run_case(corner, name, period, first, relative, words, settle, stop):
    vdd = corner.vdd
    # clock corners on the 50-a-period step grid: with its falling edge half a
    # step off the grid, ngspice stopped at that edge ("timestep too small")
    # near 130 ns, with or without the divider in the deck
    step = period / 50
    edge = 2 * step
    delay = round(period / 4 / step) * step
    probes = " ".join(f"v(src{bit})" for bit in changing_bits([first] + list(words)))
    body = [
        ".option method=trap",
        f"VDDD vddd 0 {vdd}",
        f"VDDB vddb 0 {vdd}",
        f"Vclk clk_src 0 pulse(0 {vdd} {delay:.6e} {edge:.6e} {edge:.6e} "
        f"{period / 2 - edge:.6e} {period:.6e})",
        "Xclkbuf clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__clkbuf_4",
        "Cwclk clk 0 10f   $ wire estimate, 100 um",
        *bit_sources(vdd, first, words, stop),
        "XDUT vddd 0 clk mod4 mod3 mod2 mod1 mod0 div ge_div",
        "Cwdiv div 0 10f   $ wire estimate, 100 um",
        "* next stages: the PFD's input stage and the logic's clock buffer",
        "Xpfd div 0 0 vddb vddb pfd_in sky130_fd_sc_hd__inv_2",
        "Xlogic div 0 0 vddb vddb logic_clk sky130_fd_sc_hd__buf_2",
        f".tran {period / 50:.4e} {stop:.6e} 0 {period / 50:.4e}",
        ".control",
        *launch_script(vdd, first, period, relative, words, settle, stop),
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {name}.txt v(clk) v(div) i(VDDD) {probes}",
        ".endc",
    ]
    deck = spice.deck(f"ge_div {name}", corner, "\n".join(body))
    folder = corner.folder
    started = time.time()
    printed = spice.run(deck, folder, name, timeout=1800)
    log(f"{name}: {time.time() - started:.0f} s")
    if "base" not in printed:
        raise spice.SimError(f"{name}: the run printed no launch base")
    wave = spice.read_wrdata(folder / f"{name}.txt")
    t = wave["time"]
    half = vdd / 2
    sources = {}
    for bit in changing_bits([first] + list(words)):
        both = [crossings(t, wave[f"v(src{bit})"], half, edge) for edge in ("rise", "fall")]
        sources[bit] = np.sort(np.concatenate(both))
    return (t, crossings(t, wave["v(clk)"], half, "rise"),
            crossings(t, wave["v(div)"], half, "rise"), -wave["i(vddd)"],
            printed["base"], sources)


# ----------------------------------------------------------------------------
# one case: settle on the first word, then launch a word every cycle
# ----------------------------------------------------------------------------
def schedule(start, period, words, contract):
    """Launch times after predicted div edges; the last word is not checked."""
    launches, edge = [], start
    for modulus in [words[0]] + words[:-1]:
        cycle = modulus * period
        launches.append(edge + (LAUNCH if contract else cycle / 2))
        edge += cycle
    return launches, edge


def counted_edges(clk, div):
    """div edges inside the clock record: a power-up edge before any clock edge
    (0.72 ns at fs_hot) ends no count, and an edge after the record's last
    clock edge ends a count that the record may not hold."""
    clk, div = np.asarray(clk, dtype=float), np.asarray(div, dtype=float)
    if clk.size == 0:
        raise MeasureError("no clock edge")
    return div[(div >= clk[0]) & (div <= clk[-1])]


def one_case(base, name, ghz, words, contract):
    named = None if os.environ.get("SIGNOFF_HEADER") else base.name
    corner = spice.Corner(folder=base.folder / "div" / name, corner=named)
    period = 1e-9 / ghz
    first = words[0]
    settle = (SETTLE_CYCLES + 1) * first * period + (POWER_UP_PERIODS + 1) * period

    relative, end = schedule(0.0, period, words, contract)
    if contract:
        window = (LAUNCH - 3e-9, LAUNCH + 3e-9)
    else:
        shortest = min(words) * period
        window = (0.2 * shortest, 0.8 * max(words) * period)
    stop = settle + first * period + end + 1.5 * max(words) * period
    t, clk, div, current, start, sources = run_case(corner, name, period, first, relative,
                                                    words, settle, stop)
    if np.count_nonzero(div < settle) < SETTLE_CYCLES:
        raise spice.SimError(f"{name}: {np.count_nonzero(div < settle)} div edges while settling")
    launches = [start + rel for rel in relative]
    check_launches(launches, first, words, sources, tolerance=EDGE + period / 50)
    result = check_moduli(clk, counted_edges(clk, div), launches, words, window)
    power = average_power(t, current, corner.vdd, start, start + end)
    bad = [row for row in result["rows"] if row[1] != row[2]]
    log(f"{name} at {ghz:.3f} GHz: {result['cycles']} cycles, "
        f"{result['miscounts']} miscounted {bad[:6]}, {power * 1e3:.3f} mW")
    return result, power


def main(argv):
    corner_name = next((a for a in argv if a in spice.CORNERS), None)
    corner = spice.Corner(corner=corner_name) if corner_name else spice.Corner()
    top = TOP_GHZ.get(corner.name, 2.0)
    if "--top" in argv:
        top = float(argv[argv.index("--top") + 1])

    total_bad = total_cycles = 0
    passed, failed, power_990 = [], [], None
    todo = cases(top)
    jobs = int(argv[argv.index("--jobs") + 1]) if "--jobs" in argv else 2
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(lambda case: one_case(corner, *case), todo))
    for (name, ghz, _, _), (result, power) in zip(todo, done):
        total_bad += result["miscounts"]
        total_cycles += result["cycles"]
        (failed if result["miscounts"] else passed).append(ghz)
        if name == "random_19_20":
            power_990 = power

    ok = [f for f in passed if not any(g <= f for g in failed)]
    print(f"miscounts = {total_bad}")
    print(f"cycles = {total_cycles}")
    print(f"fmax_ghz_ok = {max(ok) if ok else 0.0:.3f}")
    print(f"power_mw = {power_990 * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (spice.SimError, MeasureError) as exc:
        log(f"div: {exc}")
        sys.exit(1)
