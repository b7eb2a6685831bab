# ============================================================================
# osc_measure.py: band hold over temperature (osc.channels_lost)
# ============================================================================
"""Does a band picked at one end of the temperature range hold its channel at the other?

For every channel from 600 to 1000 MHz in 5 MHz steps and for both orders
(band picked at -40 C and held at 125 C, and picked at 125 C and held at
-40 C), the band is picked as ge_band picks it (rule_picks), on each band's
frequency at the search's vctrl (VPRE, ge_bias's vpre at psel 01) at the
picking temperature. The channel is held when it lies inside that band's span
over the pump's range (f at 0.45 V to f at 1.25 V) at both temperatures: the
loop locks it at the picking temperature, and as the chip moves to the other
end vctrl follows it, inside 0.45 to 1.25 V. A channel fails when any band
the search can end on does not hold it; channels_lost counts the channels
that fail in either order.

ge_band counts 2^SEARCH_LOG2 reference cycles at modulus 16, so its count is
4 f / f_ref and one count is f_ref / 4 (12.5 MHz at 50 MHz) of output. A gated
count reads the whole number below or above 4 f / f_ref, depending on the
window's phase, and each of the search's six windows (four trials, the band
and the next) reads its own: rule_picks follows every such reading and
returns every band the search can end on.

The runs (measure): at each temperature, one band chain at VPRE over all
bands (the search's trials may visit any of them), then chains at 0.45 and
1.25 V over the bands that some channel can pick. Each deck is the corner's
(process, supply, models, the osc bench's ring deck) with the header's .temp
changed (at_temperature). A band the hold test needs and that was not
measured fails the test (MissingCurve).
"""
import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from copy import copy
from pathlib import Path

from ge import vco_char

VPRE = 0.85                # ge_band's search vctrl: vpre at psel 01 (ge_bias)
F_REF = 50e6               # crystal, Hz
SEARCH_LOG2 = 6            # ge_band's search window, reference cycles
MODULUS = 16               # the divider's modulus during the search
T_COLD, T_HOT = -40.0, 125.0
CHANNELS_HZ = [600e6 + 5e6 * k for k in range(81)]   # 600 to 1000 MHz, 5 MHz steps
LOW, HIGH = vco_char.VCTRL_LOW, vco_char.VCTRL_HIGH
BANDS = vco_char.BANDS


class MissingCurve(ValueError):
    """A band's frequency that the hold test needs was not measured."""


# ----------------------------------------------------------------------------
# ge_band's rule
# ----------------------------------------------------------------------------
def count_of(freq, f_ref=F_REF, search_log2=SEARCH_LOG2):
    """ge_band's count of a ring at freq (not rounded): 2^log2 reference cycles
    of the divider's output at modulus 16."""
    return freq / MODULUS * 2 ** search_log2 / f_ref


def readings(x, quantised=True):
    """The counts a gated window can read for a rate of x counts: floor and ceil."""
    if not quantised:
        return (x,)
    low = math.floor(x)
    return (low,) if low == x else (low, low + 1)


def rule_picks(at_vpre, f_target, f_ref=F_REF, quantised=True):
    """Every band ge_band's search can end on for f_target.

    at_vpre: {band: frequency at VPRE} of every band. The search is that of
    rtl/ge_band.sv: successive approximation from band 0, MSB first, keeping a
    trial band whose count is above the target count (4 N, N = f_target /
    f_ref): the ring is too fast there, and band code up is slower; then the
    band found and the next slower one, the nearer count wins (the band found
    on a tie), band 15 alone when found. With quantised, each window reads
    either whole count around its rate.
    """
    missing = [b for b in range(BANDS) if b not in at_vpre]
    if missing:
        raise MissingCurve(f"bands {missing} not measured at {VPRE} V")
    target = count_of(f_target, f_ref)
    counts = {b: count_of(at_vpre[b], f_ref) for b in range(BANDS)}
    picks = set()

    def sar(best, bit):
        if bit < 0:
            near(best)
            return
        trial = best | (1 << bit)
        for c in readings(counts[trial], quantised):
            sar(trial if c > target else best, bit - 1)

    def near(best):
        if best == BANDS - 1:
            picks.add(best)
            return
        for c_low in readings(counts[best], quantised):
            for c_high in readings(counts[best + 1], quantised):
                picks.add(best + 1 if abs(c_high - target) < abs(c_low - target) else best)

    sar(0, 3)
    return picks


# ----------------------------------------------------------------------------
# hold test
# ----------------------------------------------------------------------------
def span(curves, band, temp):
    """(f at LOW, f at HIGH) of a band at a temperature; MissingCurve if not measured."""
    try:
        curve = curves[temp][band]
        return curve[LOW], curve[HIGH]
    except KeyError:
        raise MissingCurve(f"band {band} at {temp:g} C: its span over {LOW} to {HIGH} V "
                           "was not measured") from None


def at_vpre(curves, temp):
    """{band: frequency at VPRE} at a temperature (bands without it left out)."""
    return {b: c[VPRE] for b, c in curves.get(temp, {}).items() if VPRE in c}


def bands_needed(vpre_by_temp, channels=CHANNELS_HZ, quantised=True):
    """{temp: bands whose span the hold test reads}: every band a channel can
    pick at either temperature, at both temperatures."""
    picked = set()
    for freqs in vpre_by_temp.values():
        for f in channels:
            picked |= rule_picks(freqs, f, quantised=quantised)
    return {t: sorted(picked) for t in vpre_by_temp}


def hold(curves, channels=CHANNELS_HZ, temps=(T_COLD, T_HOT), quantised=True):
    """Channels that a band picked at one temperature does not hold at the other.

    curves: {temp: {band: {vctrl: freq}}}, with VPRE for every band and LOW
    and HIGH for the bands picked. Returns (lost, rows): the sorted channels
    lost in either order, and one row a failure (channel, picked at, held at,
    band, reason).
    """
    if len(temps) != 2:
        raise ValueError(f"two temperatures, not {temps}")
    rows = []
    for t_pick, t_hold in (temps, temps[::-1]):
        freqs = at_vpre(curves, t_pick)
        for f in channels:
            for band in sorted(rule_picks(freqs, f, quantised=quantised)):
                for temp, what in ((t_pick, "at the picking temperature"),
                                   (t_hold, "after the move")):
                    lo, hi = span(curves, band, temp)
                    if not lo <= f <= hi:
                        rows.append((f, t_pick, t_hold, band,
                                     f"{what}: band spans {lo / 1e6:.1f} to {hi / 1e6:.1f} MHz"))
    lost = sorted({r[0] for r in rows})
    return lost, rows


def least_margin(curves, channels=CHANNELS_HZ, temps=(T_COLD, T_HOT), quantised=True):
    """The least room, as a share of the channel, between a channel and the
    nearer end of its band's span, over every channel, order, pick and
    temperature: (share, channel, picked at, held at, band); negative when lost."""
    worst = None
    for t_pick, t_hold in (temps, temps[::-1]):
        freqs = at_vpre(curves, t_pick)
        for f in channels:
            for band in rule_picks(freqs, f, quantised=quantised):
                for temp in (t_pick, t_hold):
                    lo, hi = span(curves, band, temp)
                    room = min(f - lo, hi - f) / f
                    if worst is None or room < worst[0]:
                        worst = (room, f, t_pick, t_hold, band)
    return worst


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
_HEADER_LOCK = threading.Lock()


def at_temperature(corner, temp):
    """The corner (process, supply, models, netlist) at another temperature:
    a copy whose header has its .temp line changed, in a folder of its own."""
    text = Path(corner.header).read_text()
    if len(re.findall(r"^\.temp\s", text, re.M)) != 1:
        raise ValueError(f"{corner.header}: needs one .temp line")
    new = copy(corner)
    new.folder = Path(corner.folder) / f"temp_{temp:g}"
    new.folder.mkdir(parents=True, exist_ok=True)
    new.header = new.folder / f"header_{temp:g}.spice"
    with _HEADER_LOCK:
        new.header.write_text(re.sub(r"^\.temp\s.*$", f".temp {temp:g}", text, flags=re.M))
    new.temp = float(temp)
    return new


def chain_groups(bands, size=5):
    """Bands in chains of at most size, fastest first."""
    bands = sorted(bands)
    return [bands[i:i + size] for i in range(0, len(bands), size)]


def _chains(corner, bands, vctrl, first_step, bound=None):
    """{band: freq} of bands at vctrl, one chain a group; each group's step
    from the frequency of the faster band measured before (bound), else first_step."""
    out = {}
    for group in chain_groups(bands):
        step = vco_char.chain_step(bound) if bound else first_step
        rows = vco_char.chain(corner, group, vctrl, corner.folder, step)
        for band, row in zip(group, rows):
            out[band] = row["freq"]
        bound = out[group[-1]]
    return out


def measure(corner, workers=2, known=None, first_step=9.0, progress=None):
    """curves {temp: {band: {vctrl: freq}}} for the hold test at T_COLD and T_HOT.

    known: {band: {vctrl: freq}} measured at the corner's own temperature
    (the osc bench's ends), used where a run would repeat it.
    """
    say = progress or (lambda text: None)
    temps = {t: at_temperature(corner, t) for t in (T_COLD, T_HOT)}
    curves = {t: {b: {} for b in range(BANDS)} for t in temps}
    for t in temps:
        if known and float(corner.temp) == t:
            for b, c in known.items():
                curves[t][b].update(c)

    def vpre_job(t):
        return t, _chains(temps[t], range(BANDS), VPRE, first_step)

    with ThreadPoolExecutor(workers) as pool:
        for t, freqs in pool.map(vpre_job, temps):
            for b, f in freqs.items():
                curves[t][b][VPRE] = f
            say(f"{t:g} C at {VPRE} V: " + " ".join(f"{b}:{f / 1e6:.1f}" for b, f in freqs.items()))
    need = bands_needed({t: at_vpre(curves, t) for t in temps})
    jobs = []
    for t in temps:
        for v in (HIGH, LOW):
            todo = [b for b in need[t] if v not in curves[t][b]]
            if todo:
                jobs.append((t, v, todo))

    def end_job(job):
        t, v, todo = job
        # a band at HIGH is at most 1.3 times its frequency at VPRE
        bound = 1.3 * curves[t][todo[0]][VPRE] if v == HIGH else curves[t][todo[0]][VPRE]
        return t, v, _chains(temps[t], todo, v, vco_char.chain_step(bound))

    with ThreadPoolExecutor(workers) as pool:
        for t, v, freqs in pool.map(end_job, jobs):
            for b, f in freqs.items():
                curves[t][b][v] = f
            say(f"{t:g} C at {v} V: " + " ".join(f"{b}:{f / 1e6:.1f}" for b, f in freqs.items()))
    return curves
