# ============================================================================
# ge_model.py: sampled per-reference-cycle model of the loop
# ============================================================================
"""Sampled model of the gilded-edge loop, one reference cycle a step.

Each reference cycle k covers the window [k T_ref - T_ref/2, k T_ref + T_ref/2).
In it the DTC delays the reference edge at k T_ref by t_dtc(code, trim, rng),
the ring's phase advances by the integral of f(vctrl(t), band), and the divider
edge comes where that phase reaches the modulus. A tri-state PFD steers the
pump (+I_cp after a reference edge, -I_cp after a divider edge, zero once both
have come), so the charge of a cycle is I_cp (t_div - t_ref). The PFD's flops
hold their set state until the reset, whatever their clocks do after the edge:
a tri-state PFD whose mean output has the frequency error's sign at any phase,
so a loop released with the ring off its channel on either side pulls in.
The pump's static offset and the ofs bleed are a constant current over the
cycle, which moves the point of zero net charge to

    t_div - t_ref = pump_offset_s + ofs * ofs_step_s.

Between events the filter (C2 on vctrl, R1 in series with C1) is solved exactly
for a constant current i into vctrl; C2 holds ge_lpf's C2 and ge_vco's input
capacitance on vctrl (Plant.c_in, taken at the run's starting vctrl):

    Q = C1 v1 + C2 v2          dQ/dt = i
    d = v2 - v1                dd/dt = i / C2 - d / (R1 Cs),   Cs = C1 C2 / (C1 + C2)
    v2 = (Q + C1 d) / (C1 + C2)

Offsets follow the pump bench: pump_offset_s (the zero-charge point) and
sign_offset_s (the sign flop's threshold) are div minus ref edge times,
positive when the reference leads. error_s in a Result is the other way round,
reference minus divider, positive when the reference is late.
"""
import dataclasses
import math
from dataclasses import dataclass, field
from typing import Callable, Optional

import numpy as np

from model import icp_table

# pump current (uA) of each icp[2:0] code at ge_bias's ib_cp at tt (model/icp_table.py)
ICP_UA = icp_table.ICP_UA

# the filter's design point (design_values)
ICP_DESIGN_A = 20e-6
KVCO_DESIGN = 200e6
N_DESIGN = 19.8

# phase integration: Gauss-Legendre on sub-intervals of at most SUBSTEP
SUBSTEP = 0.5e-9
_GL_X, _GL_W = np.polynomial.legendre.leggauss(4)


class ModelError(RuntimeError):
    """A model input that cannot give an answer."""


# ----------------------------------------------------------------------------
# the one icp rule
# ----------------------------------------------------------------------------
def icp_target_ua(n, kvco_hz_per_v):
    """The rule's pump current (uA at ib_cp of tt) for N and the counted K_vco."""
    return icp_table.target_units(n, kvco_hz_per_v) * icp_table.IB_CP_TT * 1e5


def icp_code_for(n: float, kvco_hz_per_v: float) -> int:
    """The one icp rule, used by the model and implemented identically in the logic:
    the code whose units (icp_table.UNITS) are nearest in ratio to
    RULE_UNITS x N / (K_vco counted, MHz/V).

    Ties (the target exactly at the geometric mean of two codes) go to the
    lower code; targets beyond the table take its end codes.
    """
    return icp_table.code_for(n, kvco_hz_per_v)


# ----------------------------------------------------------------------------
# plant, controls, result
# ----------------------------------------------------------------------------
@dataclass
class Plant:
    """Every number measured at one corner, or a documented default."""
    bands: dict = field(default_factory=dict)   # band -> (vctrl V, f_out Hz), rising
    dtc_delay: Optional[Callable] = None         # (code, trim, rng) -> s, or None: no edge
    f_ref: float = 50e6
    # pump current (A) a code: icp_table.pump_amps of ge_bias's ib_cp at the corner
    icp_amps: tuple = icp_table.pump_amps(icp_table.IB_CP_TT)
    r1: float = 33.5e3
    c1: float = 17.7e-12
    c2: float = 1.37e-12
    pump_offset_s: float = 0.0                   # zero-charge point, div - ref
    sign_offset_s: float = 0.0                   # sign flop threshold, div - ref
    # a positive ofs code bleeds current into vctrl: the divider edge comes earlier
    # (spe bench, --samples 0 at tt, ss_hot, ff_cold, fs_hot: -1.6 to -1.9 ps a code)
    ofs_step_s: float = -2e-12                   # lock-point move per ofs code, div - ref
    vpre: tuple = (0.65, 0.85, 1.05)             # hold voltage for psel 0, 1, 2
    v_low: float = 0.45                          # pump output range
    v_high: float = 1.25
    sign_noise_s: float = 0.0                    # rms noise on the sign decision
    corner: str = "nominal"
    # ge_vco's input capacitance on vctrl, in parallel with C2: (vctrl V, F) measured
    # points (ge.vctrl_load), interpolated and held at the ends; empty: none
    c_in: tuple = ()

    def freq(self, band, vctrl):
        """Ring output frequency (Hz) on a band's measured curve.

        Linear between measured points, and along the end segments beyond
        them (the pump range bounds vctrl, so this reaches little past the
        measured ends).
        """
        if band not in self.bands:
            raise ModelError(f"band {band} not measured at {self.corner}")
        vc, fc = self.bands[band]
        v = np.asarray(vctrl, dtype=float)
        out = np.interp(v, vc, fc)
        low = v < vc[0]
        high = v > vc[-1]
        # .any() of the array itself: np.any's dispatch costs more than the test here
        if low.any():
            out = np.where(low, fc[0] + (v - vc[0]) * (fc[1] - fc[0]) / (vc[1] - vc[0]), out)
        if high.any():
            out = np.where(high, fc[-1] + (v - vc[-1]) * (fc[-1] - fc[-2]) / (vc[-1] - vc[-2]),
                           out)
        # a ring never runs backwards: the floor keeps far extrapolation finite
        return np.maximum(out, 1e6)

    def kvco(self, band, vctrl):
        """Local K_vco (Hz/V) on a band's curve: slope of the segment holding vctrl."""
        vc, fc = self.bands[band]
        k = int(np.clip(np.searchsorted(vc, vctrl) - 1, 0, len(vc) - 2))
        return float((fc[k + 1] - fc[k]) / (vc[k + 1] - vc[k]))

    def vctrl_for(self, band, f_out):
        """vctrl giving f_out on a band's measured curve; None outside it."""
        vc, fc = self.bands[band]
        if not fc[0] <= f_out <= fc[-1]:
            return None
        return float(np.interp(f_out, fc, vc))

    def c_vco(self, vctrl):
        """ge_vco's input capacitance (F) at vctrl; 0 when none is given."""
        if not self.c_in:
            return 0.0
        volts, caps = self.c_in
        return float(np.interp(vctrl, volts, caps))

    def c2_at(self, vctrl):
        """Capacitance on vctrl beside R1 + C1 (F): ge_lpf's C2 and ge_vco's input."""
        return self.c2 + self.c_vco(vctrl)

    def at_lock(self, vctrl):
        """The plant with ge_vco's input at vctrl folded into C2 (for the loop's gain)."""
        return dataclasses.replace(self, c2=self.c2_at(vctrl), c_in=())

    def check(self):
        if not self.bands:
            raise ModelError("no tuning curve")
        for band, (vc, fc) in self.bands.items():
            vc, fc = np.asarray(vc, float), np.asarray(fc, float)
            if vc.size < 2 or vc.shape != fc.shape:
                raise ModelError(f"band {band}: need two or more equal-length points")
            if np.any(np.diff(vc) <= 0) or np.any(np.diff(fc) <= 0):
                raise ModelError(f"band {band}: vctrl and frequency must both rise")
            self.bands[band] = (vc, fc)
        if not all(x > 0 for x in (self.r1, self.c1, self.c2, self.f_ref)):
            raise ModelError("R1, C1, C2 and f_ref must be positive")
        if self.c_in:
            volts, caps = (np.asarray(x, float) for x in self.c_in)
            if volts.size < 1 or volts.shape != caps.shape or np.any(np.diff(volts) <= 0) \
                    or not np.all(caps > 0):
                raise ModelError("c_in: rising vctrl points, one positive capacitance each")
            self.c_in = (volts, caps)


@dataclass
class Controls:
    """The logic's outputs for one reference cycle."""
    band: int
    icp: int
    trim: int
    rng: int
    ofs: int
    code: int
    mod: int
    hold: bool = False
    psel: int = 1
    pd: bool = False


@dataclass
class Result:
    ref_edge: bool        # False while pd is set or when the DTC gives no edge
    sign: int             # 1 when ref_dtc leads the divided clock (after the sign offset)
    error_s: float        # reference minus divider edge (+ = reference late)
    div_period_s: float   # the divided clock's period in this cycle
    vctrl: float          # V, at the end of the cycle
    f_out: float          # Hz, at the end of the cycle
    vctrl_avg: float = float("nan")   # V, averaged over the cycle's window
    div_edges: tuple = ()             # absolute times (s) of this window's divider edges
    t_ref: float = float("nan")       # absolute time (s) of the reference edge
    ring_cycles: float = 0.0          # ring cycles from the start to the window's end


# ----------------------------------------------------------------------------
# filter
# ----------------------------------------------------------------------------
class Filter:
    """R1 + C1 with C2 shunt, driven by a current into vctrl; exact between events."""

    def __init__(self, r1, c1, c2, vctrl):
        self.r1, self.c1, self.c2 = r1, c1, c2
        self.ctot = c1 + c2
        self.tau = r1 * c1 * c2 / self.ctot
        self.set(vctrl)

    def set(self, vctrl, v1=None):
        v1 = vctrl if v1 is None else v1
        self.q = self.c1 * v1 + self.c2 * vctrl
        self.d = vctrl - v1

    @property
    def vctrl(self):
        return (self.q + self.c1 * self.d) / self.ctot

    def _d_inf(self, i):
        return i * self.r1 * self.c1 / self.ctot

    def at(self, t, i):
        """vctrl at times t (s, from now) under a constant current i (A)."""
        t = np.asarray(t, dtype=float)
        d_inf = self._d_inf(i)
        d = d_inf + (self.d - d_inf) * np.exp(-t / self.tau)
        return (self.q + i * t + self.c1 * d) / self.ctot

    def area(self, h, i):
        """Integral of vctrl over [0, h] (V s) under a constant current i."""
        d_inf = self._d_inf(i)
        decay = self.tau * (1.0 - math.exp(-h / self.tau))
        return (self.q * h + 0.5 * i * h * h
                + self.c1 * (d_inf * h + (self.d - d_inf) * decay)) / self.ctot

    def advance(self, h, i):
        d_inf = self._d_inf(i)
        self.q += i * h
        self.d = d_inf + (self.d - d_inf) * math.exp(-h / self.tau)


# ----------------------------------------------------------------------------
# the loop
# ----------------------------------------------------------------------------
class Loop:
    """The loop from the reference's edges to the divider's, one cycle per call."""

    def __init__(self, plant, vctrl0=None, phase0_s=0.0, seed=1):
        plant.check()
        self.plant = plant
        self.period = 1.0 / plant.f_ref
        v0 = plant.vpre[1] if vctrl0 is None else float(vctrl0)
        # ge_vco's input taken at the starting vctrl (the lock point's), held over the run
        self.filter = Filter(plant.r1, plant.c1, plant.c2_at(v0), v0)
        self.phase0_s = float(phase0_s)
        self.rng = np.random.default_rng(seed)
        self.k = 0
        self.count = None          # ring cycles since the last divider edge
        self.total = 0.0           # ring cycles since the start
        self.pfd = 0               # +1 up, -1 down, 0 idle; held until the reset
        self.sign = 0
        self.last_div = None
        self.last_ref = None
        self._missed = None        # the last span that _time_to found short

    # ---------------------------------------------------------------- ring
    def _ring(self, band, vctrl):
        """Ring frequency (Hz) at vctrl clipped to the pump's output range.

        The pump cannot drive vctrl past [v_low, v_high]; the filter's state
        is stopped there only at a cycle's start (_current), so within a cycle
        the capacitor voltage may run a little past the range, and the ring
        must not follow it there.
        """
        p = self.plant
        return p.freq(band, np.clip(vctrl, p.v_low, p.v_high))

    def _cycles(self, band, h, i):
        """Sub-interval edges over [0, h] and the ring cycles gained in each, under current i."""
        m = max(1, int(math.ceil(h / SUBSTEP)))
        # np.linspace(0, h, m + 1), value for value, without its overhead
        edges = np.arange(m + 1, dtype=float) * (h / m)
        edges[-1] = h
        half = 0.5 * (edges[1] - edges[0])
        mids = 0.5 * (edges[1:] + edges[:-1])
        t = (mids[:, None] + half * _GL_X[None, :]).ravel()
        f = self._ring(band, self.filter.at(t, i))
        return edges, half * np.sum(f.reshape(m, -1) * _GL_W[None, :], axis=1)

    def _phase(self, band, h, i):
        """Ring cycles over [0, h] from now under current i."""
        if h <= 0:
            return 0.0
        return float(np.sum(self._cycles(band, h, i)[1]))

    def _time_to(self, band, h, i, cycles):
        """Time (s) within [0, h] at which the ring gains `cycles`; None if it does not."""
        if cycles <= 0:
            return 0.0
        edges, parts = self._cycles(band, h, i)
        total = np.cumsum(parts)
        if total[-1] < cycles:
            # kept for cycle(), which takes this span's phase next, the filter unchanged
            self._missed = (band, h, i, parts)
            return None
        j = int(np.searchsorted(total, cycles))
        start = edges[j]
        need = cycles - (total[j - 1] if j > 0 else 0.0)
        # Newton on the phase within the sub-interval
        guess = start + need / float(self._ring(band, self.filter.at(start, i)))
        for _ in range(4):
            span = guess - start
            x = start + 0.5 * span * (_GL_X + 1.0)
            gained = 0.5 * span * float(np.sum(self._ring(band, self.filter.at(x, i)) * _GL_W))
            rate = float(self._ring(band, self.filter.at(guess, i)))
            step = (need - gained) / rate
            guess += step
            if abs(step) < 1e-16:
                break
        return float(min(max(guess, 0.0), h))

    # ---------------------------------------------------------------- pump
    def _current(self, c, pfd):
        """Current into vctrl (A) for a PFD state, with offset, bleed and the pump's range."""
        if c.hold or c.pd:
            return 0.0
        p = self.plant
        if not 0 <= c.icp < len(p.icp_amps):
            raise ModelError(f"icp code {c.icp} outside 0..{len(p.icp_amps) - 1}")
        icp = p.icp_amps[c.icp]
        i = icp * pfd - icp * (p.pump_offset_s + c.ofs * p.ofs_step_s) / self.period
        v = self.filter.vctrl
        if (v >= p.v_high and i > 0) or (v <= p.v_low and i < 0):
            return 0.0
        return i

    # ---------------------------------------------------------------- one cycle
    def cycle(self, c: Controls) -> Result:
        """Advance exactly one reference cycle under the controls c."""
        p = self.plant
        T = self.period
        start = (self.k - 0.5) * T
        stop = start + T
        ref_time = None
        if c.pd:
            delay = None
        else:
            delay = p.dtc_delay(int(c.code), int(c.trim), int(c.rng)) if p.dtc_delay else 0.0
            if delay is not None:
                if not -0.5 * T < delay < 0.5 * T:
                    raise ModelError(f"DTC delay {delay:.3e} s outside half a period")
                ref_time = self.k * T + delay
        if c.mod < 1:
            raise ModelError(f"modulus {c.mod}")
        if c.hold:
            v = p.vpre[c.psel]
            self.filter.set(v)
            self.pfd = 0

        if self.count is None:
            # first cycle: the ring placed phase0_s ahead of the reference edge
            lead_ref = ref_time if ref_time is not None else self.k * T
            target = lead_ref - self.phase0_s
            if not start <= target < stop:
                raise ModelError("phase0_s puts the first divider edge outside the first cycle")
            gained = self._phase(c.band, target - start, self._current(c, 0))
            self.count = c.mod - gained
            self.last_div = target - c.mod / float(self._ring(c.band, self.filter.vctrl))

        t = start
        area = 0.0
        divs = []
        ref_pending = ref_time is not None
        while t < stop:
            if ref_pending and ref_time <= t:
                ref_pending = False
                self.pfd = min(self.pfd + 1, 1)
                continue
            seg_end = ref_time if ref_pending else stop
            i = self._current(c, self.pfd)
            h = seg_end - t
            self._missed = None
            hit = None if c.pd else self._time_to(c.band, h, i, c.mod - self.count)
            if hit is not None:
                self.total += c.mod - self.count
                area += self.filter.area(hit, i)
                self.filter.advance(hit, i)
                t += hit
                self.count = 0.0
                divs.append(t)
                self.pfd = max(self.pfd - 1, -1)
                continue
            if not c.pd:
                missed = self._missed
                if missed is not None and missed[:3] == (c.band, h, i):
                    gained = float(np.sum(missed[3]))
                else:
                    gained = self._phase(c.band, h, i)
                self.count += gained
                self.total += gained
            area += self.filter.area(h, i)
            self.filter.advance(h, i)
            t = seg_end
        if c.hold:
            self.pfd = 0

        # pairing and sign
        error = float("nan")
        if ref_time is not None:
            if divs:
                t_div = min(divs, key=lambda x: abs(x - ref_time))
            elif not c.pd:
                f_now = float(self._ring(c.band, self.filter.vctrl))
                t_div = stop + (c.mod - self.count) / f_now
            else:
                t_div = float("nan")
            error = ref_time - t_div
            lead = -error + (self.rng.normal(0.0, p.sign_noise_s) if p.sign_noise_s else 0.0)
            self.sign = 1 if lead > p.sign_offset_s else 0
            self.last_ref = ref_time
        f_out = 0.0 if c.pd else float(self._ring(c.band, self.filter.vctrl))
        if divs:
            period = divs[-1] - (divs[-2] if len(divs) > 1 else self.last_div)
            self.last_div = divs[-1]
        else:
            period = c.mod / f_out if f_out > 0 else float("nan")
        self.k += 1
        return Result(ref_edge=ref_time is not None, sign=self.sign, error_s=error,
                      div_period_s=period, vctrl=self.filter.vctrl, f_out=f_out,
                      vctrl_avg=area / T, div_edges=tuple(divs),
                      t_ref=ref_time if ref_time is not None else float("nan"),
                      ring_cycles=self.total)


# ----------------------------------------------------------------------------
# accumulator (as rtl/ge_accum.sv)
# ----------------------------------------------------------------------------
FRAC_BITS = 24


def fcw(n):
    """Integer part and 24-bit fraction of a division ratio."""
    whole = int(math.floor(n))
    frac = int(round((n - whole) * (1 << FRAC_BITS)))
    if frac == 1 << FRAC_BITS:
        whole, frac = whole + 1, 0
    return whole, frac


def dtc_code(residue):
    """DTC code of a residue: 127 - r[23:17], so the reference waits (1 - r) T_out."""
    return 127 - (residue >> (FRAC_BITS - 7))


class Accumulator:
    """First-order accumulator with the logic's two-edge pipeline.

    At edge k the residue and carry are updated; the modulus (int + carry) and
    the code of that residue belong to the divider cycle and reference edge
    k + 2. step() returns the (mod, code, residue) that apply at the current
    edge and advances by one edge. The pipeline starts filled from the
    accumulator's own history, so the first cycles are already consistent.
    """

    def __init__(self, n, residue=0, code_rule=dtc_code):
        self.whole, self.frac = fcw(n)
        self.residue = int(residue)
        self.code_rule = code_rule
        self.pipe = []
        for _ in range(2):
            self.pipe.append(self._add())

    def set_n(self, n):
        self.whole, self.frac = fcw(n)

    def _add(self):
        total = self.residue + self.frac
        carry = total >> FRAC_BITS
        self.residue = total & ((1 << FRAC_BITS) - 1)
        return self.whole + carry, self.code_rule(self.residue), self.residue

    def step(self):
        now = self.pipe.pop(0)
        self.pipe.append(self._add())
        return now


# ----------------------------------------------------------------------------
# DTC stand-ins and measured curves
# ----------------------------------------------------------------------------
def ideal_dtc(full_scale, offset_s=1.0e-9):
    """A linear DTC: delay = offset + code / 127 x full_scale(trim, rng).

    full_scale: a number (s) or a callable (trim, rng) -> s.
    """
    scale = full_scale if callable(full_scale) else (lambda trim, rng: full_scale)

    def delay(code, trim, rng):
        if not 0 <= code <= 127:
            raise ModelError(f"code {code} outside 0..127")
        return offset_s + code / 127.0 * scale(trim, rng)
    return delay


def measured_dtc(codes, delays, trim, rng, scales=None):
    """DTC delay from one measured code sweep at (trim, rng).

    Other trims of the same range keep the measured shape (INL included),
    scaled by full_scale(trim) / full_scale(measured trim), with the full
    scale interpolated between measured trims: scales is [(trim, full
    scale s)] of that range. A trim outside the measured trims, another
    range, or a code the sweep had no edge at gives None (no edge): the
    curve is never extrapolated.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    if codes.shape != delays.shape or codes.size == 0:
        raise ModelError("one delay per code")
    table = np.full(128, np.nan)
    table[codes] = delays
    missing = set(range(128)) - set(codes.tolist())
    if missing:
        raise ModelError(f"codes {sorted(missing)[:5]}... not measured")
    base = table[0]
    scale_trims = scale_values = None
    if scales:
        pairs = sorted((int(t), float(s)) for t, s in scales if np.isfinite(s))
        scale_trims = np.array([t for t, _ in pairs], float)
        scale_values = np.array([s for _, s in pairs])
        ref_scale = float(np.interp(trim, scale_trims, scale_values))

    def delay(code, t, r):
        if r != rng or not np.isfinite(table[code]):
            return None
        if t == trim:
            return float(table[code])
        if scale_trims is None or not scale_trims[0] <= t <= scale_trims[-1]:
            return None
        ratio = float(np.interp(t, scale_trims, scale_values)) / ref_scale
        return float(base + (table[code] - base) * ratio)
    return delay


def ranged_dtc(curves):
    """One DTC delay from a curve per range: {rng: (code, trim, rng) -> s or None}.

    A range without a curve gives None (no edge)."""
    curves = {int(r): c for r, c in curves.items()}

    def delay(code, trim, rng):
        curve = curves.get(int(rng))
        return None if curve is None else curve(code, trim, rng)
    return delay


def endpoint_dtc(settings, measured):
    """DTC from codes 0 and 127 measured at each (trim, rng), linear in code.

    measured holds the delays of code 0 and code 127 of each setting in turn
    (as dtc_char.sweep_full_scale returns them). Between measured trims of a
    range the two ends are interpolated; outside them, in another range or
    where an end had no edge, the delay is None (no edge): the curve is
    never extrapolated. INL is not in this curve.
    """
    measured = np.asarray(measured, dtype=float)
    if measured.size != 2 * len(settings):
        raise ModelError("two delays (code 0, code 127) per setting")
    table = {}
    for (trim, rng), low, high in zip(settings, measured[0::2], measured[1::2]):
        table.setdefault(int(rng), []).append((int(trim), low, high))
    for rows in table.values():
        rows.sort()

    def delay(code, trim, rng):
        rows = table.get(int(rng), [])
        trims = [t for t, _, _ in rows]
        if not rows or not trims[0] <= trim <= trims[-1]:
            return None
        j = int(np.searchsorted(trims, trim))
        near = rows[max(j - 1, 0):j + 1]
        if any(not (np.isfinite(lo) and np.isfinite(hi)) for _, lo, hi in near):
            return None
        low = np.interp(trim, trims, [lo for _, lo, _ in rows])
        high = np.interp(trim, trims, [hi for _, _, hi in rows])
        return float(low + (high - low) * code / 127)
    return delay


# ----------------------------------------------------------------------------
# filter from its impedance
# ----------------------------------------------------------------------------
# ----------------------------------------------------------------------------
# loop gain, bandwidth, phase margin
# ----------------------------------------------------------------------------
def filter_impedance(plant, s):
    """Z(s) = V(vctrl) / I of R1 + C1 in parallel with C2."""
    ctot = plant.c1 + plant.c2
    cs = plant.c1 * plant.c2 / ctot
    return (1 + s * plant.r1 * plant.c1) / (s * ctot * (1 + s * plant.r1 * cs))


def open_loop_gain(plant, n, icp_amp, kvco, f, sampled=True, aliases=100):
    """Open-loop gain at f (Hz): I_cp K_vco Z(s) / (N s), K_vco in Hz/V.

    With sampled set, the loop sees one charge a reference cycle (impulse
    sampling of the phase error), and the gain is the sum of the continuous
    gain over the aliases f + m f_ref, |m| <= aliases (the tail falls as 1/m^2;
    100 aliases leave 1e-5 of |L| and 0.002 deg at 1 MHz).
    """
    f = np.asarray(f, dtype=float)
    if not sampled:
        s = 2j * np.pi * f
        return icp_amp * kvco * filter_impedance(plant, s) / (n * s)
    m = np.arange(-aliases, aliases + 1)
    s = 2j * np.pi * (f[..., None] + m * plant.f_ref)
    return np.sum(icp_amp * kvco * filter_impedance(plant, s) / (n * s), axis=-1)


def bandwidth_pm(plant, n, icp_amp, kvco, sampled=True):
    """Unity-gain frequency (Hz) and phase margin (deg) of the open loop.

    The first crossing of |L| = 1 on a log grid up to 0.45 f_ref, refined by
    secant steps on log |L| against log f (to 1e-9 relative).
    """
    grid = np.geomspace(1e4, 0.45 * plant.f_ref, 80)
    mag = np.abs(open_loop_gain(plant, n, icp_amp, kvco, grid, sampled))
    below = np.nonzero(mag < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("no unity-gain crossing inside the first Nyquist band")
    j = below[0]
    x0, x1 = math.log(grid[j - 1]), math.log(grid[j])
    y0, y1 = math.log(mag[j - 1]), math.log(mag[j])
    for _ in range(20):
        x = x1 - y1 * (x1 - x0) / (y1 - y0)
        y = math.log(abs(complex(open_loop_gain(plant, n, icp_amp, kvco, math.exp(x), sampled))))
        x0, y0, x1, y1 = x1, y1, x, y
        if abs(x1 - x0) < 1e-9:
            break
    fc = math.exp(x1)
    phase = math.degrees(np.angle(open_loop_gain(plant, n, icp_amp, kvco, fc, sampled)))
    return fc, 180.0 + phase


def design_values(n=N_DESIGN, icp_amp=ICP_DESIGN_A, kvco=KVCO_DESIGN, gamma=3.73, fc=1e6):
    """R1, C1, C2 from the design equations (K_phi = I_cp / 2 pi, gamma = sqrt(1 + C1/C2))."""
    wc = 2 * math.pi * fc
    kphi = icp_amp / (2 * math.pi)
    ctot = kphi * 2 * math.pi * kvco * gamma / (n * wc * wc)
    c1 = ctot * (gamma * gamma - 1) / (gamma * gamma)
    c2 = c1 / (gamma * gamma - 1)
    r1 = gamma / (wc * c1)
    pm = math.degrees(math.atan(gamma) - math.atan(1 / gamma))
    return dict(r1=r1, c1=c1, c2=c2, fc=fc, pm_deg=pm)


# ----------------------------------------------------------------------------
# frequency step (model agreement with the transistor loop)
# ----------------------------------------------------------------------------
def frequency_step(plant, band, icp, n_start, n_final, cycles_before, cycles_after,
                   vctrl0=None, phase0_s=0.0, dtc=None, ofs=0, seed=1):
    """The loop's response to a step of N, one row a reference cycle.

    The loop starts at n_start with vctrl0 (the band's vctrl for n_start x
    f_ref if None) and a first PFD error phase0_s (reference minus divider);
    N changes at the accumulator's edge cycles_before. dtc: dict(trim=,
    rng=) for the DTC's settings (trim 0, rng 0 if None). Returns arrays:
    t (the ideal reference instants k T_ref, s), vctrl_avg (vctrl averaged
    over [t - T_ref/2, t + T_ref/2), V), vctrl (at the window's end), f_out,
    error_s and sign.
    """
    dtc = dtc or {}
    trim, rng = int(dtc.get("trim", 0)), int(dtc.get("rng", 0))
    if vctrl0 is None:
        vctrl0 = plant.vctrl_for(band, n_start * plant.f_ref)
        if vctrl0 is None:
            raise ModelError(f"band {band} does not reach {n_start * plant.f_ref / 1e6:.1f} MHz")
    loop = Loop(plant, vctrl0, phase0_s, seed)
    acc = Accumulator(n_start)
    rows = []
    for k in range(cycles_before + cycles_after):
        if k == cycles_before:
            acc.set_n(n_final)
        mod, code, _ = acc.step()
        r = loop.cycle(Controls(band=band, icp=icp, trim=trim, rng=rng, ofs=ofs, code=code,
                                mod=mod))
        rows.append((k / plant.f_ref, r.vctrl_avg, r.vctrl, r.f_out, r.error_s, r.sign))
    a = np.array(rows)
    return dict(t=a[:, 0], vctrl_avg=a[:, 1], vctrl=a[:, 2], f_out=a[:, 3], error_s=a[:, 4],
                sign=a[:, 5].astype(int))
