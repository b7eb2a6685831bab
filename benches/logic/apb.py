# ============================================================================
# apb.py: APB3 master and register map of ge_ctrl for cocotb
# ============================================================================
import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge, Timer
from cocotb.utils import get_sim_time

CTRL = 0x00
FCW = 0x04
ICP = 0x08
BAND = 0x0C
TRIM = 0x10
OFS = 0x14
STATUS = 0x18
FCOUNT = 0x1C
DUTY = 0x20
KVCO = 0x24

# CTRL bits
PD = 1 << 0
START = 1 << 1
ICP_OVERRIDE = 1 << 4
BAND_OVERRIDE = 1 << 5
TRIM_OVERRIDE = 1 << 6
OFS_OVERRIDE = 1 << 7

# STATUS bits
LOCKED = 1 << 0
LOL = 1 << 1
CAL_FAIL = 1 << 2
OFS_RAIL = 1 << 3
REF_LOST = 1 << 4
BAND_DONE = 1 << 5
ERROR = 1 << 6
FREQ_LOCK = 1 << 7
NO_BAND = 1 << 12
LOL_FINE = 1 << 13


def state_of(status):
    return (status >> 8) & 15


def fcw_word(integer, fraction):
    return (integer << 24) | fraction


class Apb:
    """One transfer at a time, setup and access phases on pclk."""

    def __init__(self, dut):
        self.dut = dut
        dut.psel_apb.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def _transfer(self, address, data, write):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel_apb.value = 1
        dut.penable.value = 0
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await Timer(1, unit="ns")
        while not int(dut.pready.value):
            await RisingEdge(dut.pclk)
            await Timer(1, unit="ns")
        read = dut.prdata.value
        error = int(dut.pslverr.value)
        await RisingEdge(dut.pclk)
        dut.psel_apb.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        await Timer(1, unit="ns")
        return read, error

    async def write(self, address, data):
        """Returns pslverr."""
        _, error = await self._transfer(address, data, True)
        return error

    async def read(self, address):
        read, error = await self._transfer(address, 0, False)
        if not read.is_resolvable:
            raise AssertionError(f"prdata at {address:#04x} is {read}")
        return int(read), error


async def reset(dut, period_ps):
    """presetn held for five cycles of pclk, which starts at a period of
    period_ps (even, to 1 ps), with the bus idle and clk_ref, clk_div, sign
    and cmp low; returns the bus and presetn's release (s), five pclk cycles
    after which it returns."""
    assert period_ps % 2 == 0, f"pclk period {period_ps} ps is not even"
    dut.presetn.value = 0
    bus = Apb(dut)
    dut.clk_ref.value = 0
    dut.clk_div.value = 0
    dut.sign.value = 0
    dut.cmp.value = 0
    cocotb.start_soon(Clock(dut.pclk, period_ps, unit="ps").start())
    await ClockCycles(dut.pclk, 5)
    dut.presetn.value = 1
    released = get_sim_time("ps") * 1e-12
    await ClockCycles(dut.pclk, 5)
    return bus, released


async def status(bus):
    value, _ = await bus.read(STATUS)
    return value
