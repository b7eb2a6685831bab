# ============================================================================
# plant.py: the loop model around ge_ctrl in cocotb
# ============================================================================
"""Drives ge_ctrl's clocks and sign from model.ge_model.Loop.

The logic bench (benches/logic.py) runs it on the typed-in plant of
tests/cases/logic_plant_typical.toml: case values shaped like the typical
corner, not measurements. The model bench (benches/model.py) runs it on the
plant that it measured at its corner (benches/model_logic, ge.plant_io).

From the cycle where pd falls, every band runs at ring_start_factor of its
curve: the ring's current settles behind ge_vco's gate filter after ge_bias
starts (the case's [ring_start]).

Reference cycle j of the model covers [(j - 1/2) T, (j + 1/2) T). Its
controls are read at (j - 1) T + 8 ns: the code launched at edge j - 1 and
the modulus launched at the falling edge before it both act on edge j.
The cycle's reference edge, divider edges and the sign retimed on the
reference's falling edge are then played into the simulator in time order.
"""
import heapq
import inspect
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.ge_model import Controls, Loop, Plant, ideal_dtc  # noqa: E402

CASE_FILE = ROOT / "tests" / "cases" / "logic_plant_typical.toml"
PS = 1e-12
SAMPLE_AFTER_EDGE = 8e-9
START_S = 20e-9


class BenchError(RuntimeError):
    """The DUT drove something the plant cannot read."""


# ----------------------------------------------------------------------------
# the typed-in plant (tests/cases/logic_plant_typical.toml: not measured)
# ----------------------------------------------------------------------------
def load_case(path=CASE_FILE):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def full_scale(case, trim, rng, factor=1.0):
    """DTC full scale (s) over codes 0 to 127 at a trim and range."""
    dtc = case["dtc"]
    lsb = dtc["lsb_ps_at_128"] * PS * 2.0 ** ((trim - 128) / dtc["trim_doubling"])
    return factor * 127 * lsb * (dtc["rng_scale"] if rng else 1.0)


def gain_error(case, n_value, trim, rng, factor=1.0):
    """DTC step x 128 against one output period, less one (the code steps r by 1/128)."""
    period = 1.0 / (n_value * case["f_ref_hz"])
    return full_scale(case, trim, rng, factor) * 128 / 127 / period - 1.0


def ideal_trim(case, n_value, rng, factor=1.0):
    """Trim (real) at which the gain error is zero."""
    return 128 - case["dtc"]["trim_doubling"] * math.log2(1.0 + gain_error(case, n_value, 128,
                                                                           rng, factor))


def ring_start_factor(case, t_s):
    """Share of its settled frequency at which the ring runs t_s after pd falls.

    The deficit is the case's bound x exp(-t / tau), at most its first
    deficit (the ring on its tuning current alone, before pd falls too).
    """
    start = case.get("ring_start")
    if start is None:
        return 1.0
    try:
        first, bound, tau = (float(start[k]) for k in ("first_deficit", "bound", "tau_us"))
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"ring_start {start} is garbled") from error
    if not (0 <= first < 1 and bound > 0 and tau > 0):
        raise BenchError(f"ring_start {start} outside its range")
    if t_s < 0:
        return 1.0 - first
    return 1.0 - min(first, bound * math.exp(-t_s / (tau * 1e-6)))


@dataclass
class StartingPlant(Plant):
    """A Plant whose every band runs at start_factor of its measured curve."""
    start_factor: float = field(default=1.0)

    def freq(self, band, vctrl):
        return super().freq(band, vctrl) * self.start_factor


def make_plant(case, fs_factor=1.0, f_factor=1.0):
    vctrl = np.array(case["bands"]["vctrl_v"], float)
    bands = {code: (vctrl.copy(), np.array(row, float) * 1e6 * f_factor)
             for code, row in enumerate(case["bands"]["f_mhz"])}
    pump = case["pump"]
    delay = ideal_dtc(lambda trim, rng: full_scale(case, trim, rng, fs_factor),
                      offset_s=case["dtc"]["offset_ns"] * 1e-9)
    return StartingPlant(bands=bands, dtc_delay=delay, f_ref=case["f_ref_hz"],
                         pump_offset_s=pump["pump_offset_ps"] * PS,
                         sign_offset_s=pump["sign_offset_ps"] * PS,
                         ofs_step_s=pump["ofs_step_ps"] * PS,
                         sign_noise_s=pump["sign_noise_ps"] * PS, corner="typed-in case")


def kvco_of(plant, band):
    """The band's K_vco (Hz/V) between vpre 0.65 and 1.05 V."""
    low, high = plant.freq(band, plant.vpre[0]), plant.freq(band, plant.vpre[2])
    return float(high - low) / (plant.vpre[2] - plant.vpre[0])


# ----------------------------------------------------------------------------
# reading the DUT
# ----------------------------------------------------------------------------
def word(signal):
    """An output's value as an integer; any bit other than 0 or 1 is an error.

    Read from the value's bit string: the per-bit check of is_resolvable cost
    a fifth of the bench's time."""
    text = str(signal.value)
    if not text or text.strip("01"):
        raise BenchError(f"{signal._name} is {text}")
    return int(text, 2)


def signed7(value):
    return value - 128 if value & 64 else value


def thermometer_code(th, binary):
    count = bin(th).count("1")
    if th != (1 << count) - 1:
        raise BenchError(f"th = {th:07b} is no thermometer word")
    return (count << 4) | binary


@dataclass
class Sample:
    cycle: int
    controls: Controls
    rst: bool
    result: object


# ----------------------------------------------------------------------------
# the driver
# ----------------------------------------------------------------------------
class LoopDriver:
    """One model cycle per reference cycle, played into the simulator."""

    def __init__(self, dut, plant, seed=1, vctrl0=None, case=None):
        """case: the DTC's reset state (dtc.centre_code, dtc.safe_trim) and the
        ring's start ([ring_start]); the typed-in TOML when None, else e.g. a
        measured plant's (ge.plant_io.driver_case)."""
        self.dut = dut
        self.case = load_case() if case is None else case
        self.plant = plant
        self.loop = Loop(plant, vctrl0=vctrl0, seed=seed)
        self.period = 1.0 / plant.f_ref
        self.events = []
        self.order = 0
        self.div_phase_end = None
        self.reference_on = True
        self.history = []
        self.ref_edges = 0
        self.bias_cycle = None          # the first cycle with pd low
        self.task = None
        dut.clk_ref.value = 0
        dut.clk_div.value = 0
        dut.sign.value = 0
        dut.cmp.value = 0

    def replace_plant(self, plant):
        """A new plant from this cycle on, vctrl carried over (a disturbance)."""
        vctrl = self.loop.filter.vctrl
        k = self.loop.k
        self.plant = plant
        self.loop = Loop(plant, vctrl0=vctrl, seed=k + 7)
        self.loop.k = k

    def controls(self):
        dut = self.dut
        rst = bool(word(dut.rst))
        code = thermometer_code(word(dut.th), word(dut.bin))
        trim, rng = word(dut.trim), word(dut.rng)
        if rst:
            # ge_dtc's latches reset to the centre code, the safe trim and range 0
            dtc = self.case["dtc"]
            code, trim, rng = dtc["centre_code"], dtc["safe_trim"], dtc["reset_rng"]
        c = Controls(band=word(dut.band), icp=word(dut.icp), trim=trim, rng=rng,
                     ofs=signed7(word(dut.ofs)), code=code, mod=word(dut.mod),
                     hold=bool(word(dut.hold)), psel=word(dut.psel), pd=bool(word(dut.pd)))
        if c.psel > 2:
            raise BenchError(f"psel = {c.psel}")
        return c, rst

    def push(self, time_s, signal, value):
        self.order += 1
        heapq.heappush(self.events, (round(time_s / PS), self.order, signal, value))

    def schedule(self, result, c):
        dut = self.dut
        if result.ref_edge:
            self.push(START_S + result.t_ref, dut.clk_ref, 1)
            self.push(START_S + result.t_ref + self.period / 2, dut.clk_ref, 0)
            self.push(START_S + result.t_ref + self.period / 2, dut.sign, result.sign)
            self.ref_edges += 1
        half = 0.5 * result.div_period_s if math.isfinite(result.div_period_s) else 2e-9
        for edge in result.div_edges:
            self.push(START_S + edge, dut.clk_div, 1)
            self.push(START_S + edge + min(half, 0.45 * self.period), dut.clk_div, 0)

    async def play_until(self, time_s):
        target = round(time_s / PS)
        while self.events and self.events[0][0] <= target:
            when = self.events[0][0]
            await self.wait_to(when)
            while self.events and self.events[0][0] == when:
                _, _, signal, value = heapq.heappop(self.events)
                signal.value = value
        await self.wait_to(target)

    async def wait_to(self, when_ps):
        now = get_sim_time("ps")
        if when_ps > now:
            await Timer(when_ps - now, unit="ps")

    async def step(self):
        j = self.loop.k
        await self.play_until(START_S + (j - 1) * self.period + SAMPLE_AFTER_EDGE)
        c, rst = self.controls()
        if self.bias_cycle is None and not c.pd:
            self.bias_cycle = j
        since = -1.0 if self.bias_cycle is None else (j - self.bias_cycle) * self.period
        self.plant.start_factor = ring_start_factor(self.case, since)
        if not self.reference_on:
            delay = self.plant.dtc_delay
            self.plant.dtc_delay = lambda code, trim, rng: None
            try:
                result = self.loop.cycle(c)
            finally:
                self.plant.dtc_delay = delay
        else:
            result = self.loop.cycle(c)
        self.schedule(result, c)
        self.history.append(Sample(j, c, rst, result))

    async def forever(self):
        while True:
            await self.step()

    def start(self):
        """Run the plant in the background, one model cycle a reference cycle."""
        self.task = cocotb.start_soon(self.forever())

    def stop(self):
        if self.task is not None:
            self.task.cancel()
            self.task = None

    async def cycles(self, count):
        await Timer(round(count * self.period / PS), unit="ps")

    async def wait_for(self, condition, max_cycles, every=1):
        """Wait until condition() holds, polled every few cycles; False at the limit."""
        waited = 0
        while waited <= max_cycles:
            if _is_async(condition):
                met = await condition()
            else:
                met = condition()
            if met:
                return True
            await self.cycles(every)
            waited += every
        return False


def _is_async(function):
    return inspect.iscoroutinefunction(function)
