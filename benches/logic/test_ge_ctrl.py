# ============================================================================
# test_ge_ctrl.py: ge_ctrl closed around the loop model
# ============================================================================
import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Timer

import apb
from apb import Apb
from cases import UNKNOWN_FILE
from plant import (LoopDriver, gain_error, ideal_trim, kvco_of, load_case, make_plant,
                   ring_start_factor, thermometer_code)
from model.ge_model import fcw, icp_code_for

OUTPUTS = ("pd", "psel", "rst", "rng", "th", "bin", "trim", "icp", "ofs", "hold", "band",
           "mod", "sel", "cclk", "prdata", "pready", "pslverr")

# K_vco per count: modulus 16, 2^8 reference cycles, 0.4 V between psel 0 and 2
KVCO_PER_COUNT = 16 * 50e6 / (2 ** 8 * 0.4)

STATE_ACQUIRE = 4
STATE_TRACK = 7
STATE_RING_WAIT = 8

# ge_ctrl's RING_WAIT: reference cycles from the clk_ref domain's reset to
# the first band search, for the ring's current behind ge_vco's gate filter
RING_WAIT = 3072
# the band search's finest count (K_vco, 2^8 cycles at modulus 16) against 1000 MHz
COUNT_TOLERANCE = 50e6 / 16 / 1000e6

# cycle limits, from the sequencer's start once the ring's wait is over; a
# start from reset, or after a stopped reference, waits RING_WAIT first
LOCK_CYCLES = 6000
CAL_CYCLES = 14000
SEARCH_CYCLES = 3000


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
async def reset(dut):
    dut.presetn.value = 0
    bus = Apb(dut)
    dut.clk_ref.value = 0
    dut.clk_div.value = 0
    dut.sign.value = 0
    dut.cmp.value = 0
    cocotb.start_soon(Clock(dut.pclk, 10, unit="ns").start())
    await ClockCycles(dut.pclk, 5)
    dut.presetn.value = 1
    await ClockCycles(dut.pclk, 5)
    return bus


async def status(bus):
    value, _ = await bus.read(apb.STATUS)
    return value


async def bring_up(dut, n_value, fs_factor=1.0, case=None):
    """Reset, plant on, channel written, bias and slicer on, sequencer started."""
    bus = await reset(dut)
    case = case or load_case()
    driver = LoopDriver(dut, make_plant(case, fs_factor=fs_factor))
    driver.start()
    integer, fraction = fcw(n_value)
    assert await bus.write(apb.FCW, apb.fcw_word(integer, fraction)) == 0
    assert await bus.write(apb.CTRL, apb.START) == 0
    return bus, driver, case


async def wait_status(bus, driver, mask, max_cycles, every=16):
    async def met():
        return bool(await status(bus) & mask)
    return await driver.wait_for(met, max_cycles, every)


async def wait_state(bus, driver, state, max_cycles, every=16):
    async def met():
        return apb.state_of(await status(bus)) == state
    return await driver.wait_for(met, max_cycles, every)


def best_bands(plant, target_hz, tolerance):
    """Bands whose frequency at vpre 0.85 V is within tolerance of the nearest one."""
    distance = {b: abs(float(plant.freq(b, 0.85)) - target_hz) for b in plant.bands}
    nearest = min(distance.values())
    return {b for b, d in distance.items() if d <= nearest + tolerance * target_hz}


def history_since(driver, cycle):
    return [s for s in driver.history if s.cycle >= cycle]


# ----------------------------------------------------------------------------
# reset
# ----------------------------------------------------------------------------
@cocotb.test()
async def test_reset_unknown_outputs(dut):
    """Every output bit known over 64 pclk cycles after reset, clk_ref stopped."""
    await reset(dut)
    unknown = {}
    for _ in range(64):
        await ClockCycles(dut.pclk, 1)
        await Timer(1, unit="ns")
        for name in OUTPUTS:
            text = str(getattr(dut, name).value).lower()
            bits = sum(text.count(ch) for ch in "xzuw-")
            if bits:
                unknown[name] = max(unknown.get(name, 0), bits)
    folder = Path(os.environ.get("LOGIC_RESULTS_DIR", "."))
    (folder / UNKNOWN_FILE).write_text(json.dumps(
        {"unknown_outputs": sum(unknown.values()), "by_output": unknown}))
    assert not unknown, f"unknown output bits after reset: {unknown}"


# ----------------------------------------------------------------------------
# start-up
# ----------------------------------------------------------------------------
@cocotb.test()
async def test_startup_from_reset(dut):
    """clk_ref absent while pd is set; then bias, the ring's wait, DTC reset, search, lock."""
    bus = await reset(dut)
    case = load_case()
    driver = LoopDriver(dut, make_plant(case))
    driver.start()
    await driver.cycles(60)
    assert driver.ref_edges == 0, "the model gave reference edges while pd was set"
    assert int(dut.pd.value) == 1 and int(dut.rst.value) == 1 and int(dut.hold.value) == 1
    assert apb.state_of(await status(bus)) == 0

    integer, fraction = fcw(19.8)
    assert await bus.write(apb.FCW, apb.fcw_word(integer, fraction)) == 0
    assert await bus.write(apb.CTRL, 0) == 0            # bias and slicer on, not started
    await driver.cycles(80)
    assert driver.ref_edges > 60, "no reference after pd was cleared"
    assert int(dut.rst.value) == 0 and int(dut.hold.value) == 1
    assert apb.state_of(await status(bus)) == 0

    start_cycle = driver.loop.k
    assert await bus.write(apb.CTRL, apb.START) == 0
    await driver.cycles(16)
    assert apb.state_of(await status(bus)) == STATE_RING_WAIT, "no wait for the ring"
    assert await wait_status(bus, driver, apb.LOCKED, RING_WAIT + LOCK_CYCLES), "never locked"
    after = history_since(driver, start_cycle)
    assert any(s.rst for s in after), "no DTC reset pulse at start"
    # the band search (modulus 16) starts once the wait from the bias's start is over,
    # with the ring within one K_vco count of its settled frequency
    search = next(s.cycle for s in after if s.controls.mod == 16)
    waited = search - driver.bias_cycle
    dut._log.info("band search %d cycles after pd fell, ring at %.5f of its frequency",
                  waited, ring_start_factor(case, waited / case["f_ref_hz"]))
    assert RING_WAIT <= waited <= RING_WAIT + 16, f"band search {waited} cycles after pd fell"
    assert 1 - ring_start_factor(case, waited / case["f_ref_hz"]) < COUNT_TOLERANCE
    assert all(s.controls.hold for s in driver.history
               if driver.bias_cycle <= s.cycle < search), "hold released in the wait"
    assert any(s.controls.hold for s in after) and not after[-1].controls.hold
    value = await status(bus)
    assert value & apb.BAND_DONE and value & apb.FREQ_LOCK
    assert not value & (apb.LOL | apb.CAL_FAIL | apb.REF_LOST | apb.ERROR)
    count, _ = await bus.read(apb.FCOUNT)
    assert count >> 16 == 7 and abs((count & 0xFFFF) - 128) <= 1, f"FCOUNT {count:#x}"
    dut._log.info("locked %d cycles after start", driver.loop.k - start_cycle)
    driver.stop()


# ----------------------------------------------------------------------------
# band search
# ----------------------------------------------------------------------------
async def band_search_case(dut, n_value):
    bus, driver, case = await bring_up(dut, n_value)
    assert await wait_status(bus, driver, apb.BAND_DONE, RING_WAIT + SEARCH_CYCLES), \
        "band search never ended"
    band, _ = await bus.read(apb.BAND)
    target = n_value * case["f_ref_hz"]
    allowed = best_bands(driver.plant, target, 0.02)
    dut._log.info("N %.2f: band %d, nearest %s", n_value, band, sorted(allowed))
    assert band in allowed, f"band {band} chosen, nearest at 0.85 V are {sorted(allowed)}"
    v_lock = driver.plant.vctrl_for(band, target)
    assert v_lock is not None and 0.5 < v_lock < 1.2, f"target at {v_lock} V in band {band}"
    assert await wait_status(bus, driver, apb.FREQ_LOCK, LOCK_CYCLES), "no frequency lock"
    assert abs(driver.history[-1].result.vctrl - v_lock) < 0.05
    driver.stop()


@cocotb.test()
async def test_band_search_600(dut):
    await band_search_case(dut, 12.0)


@cocotb.test()
async def test_band_search_1000(dut):
    await band_search_case(dut, 20.0)


# ----------------------------------------------------------------------------
# LMS
# ----------------------------------------------------------------------------
async def lms_case(dut, n_value, rng_expected):
    bus, driver, case = await bring_up(dut, n_value)
    assert await wait_state(bus, driver, STATE_TRACK, RING_WAIT + CAL_CYCLES), "LMS never settled"
    value = await status(bus)
    assert value & apb.LOCKED and not value & apb.CAL_FAIL
    trims = [s.controls.trim for s in driver.history[-640:]]
    trim = sum(trims) / len(trims)
    rng = driver.history[-1].controls.rng
    assert rng == rng_expected, f"rng {rng}"
    ideal = ideal_trim(case, n_value, rng)
    period = 1.0 / (n_value * case["f_ref_hz"])
    error = gain_error(case, n_value, trim, rng)
    dut._log.info("N %.2f: trim %.1f (ideal %.1f), gain error %.2f %%", n_value, trim, ideal,
                  100 * error)
    assert (trim - 128) * (ideal - 128) > 0, "trim went the wrong way"
    assert abs(error) < 0.01, f"gain error {100 * error:.2f} %"
    errors = [abs(s.result.error_s) for s in driver.history[-256:]]
    assert max(errors) < 0.1 * period, f"PFD error up to {max(errors) * 1e12:.0f} ps"
    driver.stop()


@cocotb.test()
async def test_lms_fraction_0p3(dut):
    await lms_case(dut, 19.3, 1)


@cocotb.test()
async def test_lms_fraction_0p5(dut):
    await lms_case(dut, 13.5, 0)


@cocotb.test()
async def test_lms_fraction_0p8(dut):
    await lms_case(dut, 19.8, 1)


# ----------------------------------------------------------------------------
# integer channel
# ----------------------------------------------------------------------------
@cocotb.test()
async def test_integer_channel(dut):
    """N = 20.0: locked asserts and trim holds, the residue having no spread."""
    bus, driver, case = await bring_up(dut, 20.0)
    assert await wait_status(bus, driver, apb.LOCKED, RING_WAIT + LOCK_CYCLES), "never locked"
    held_from = driver.loop.k
    await driver.cycles(2000)
    value = await status(bus)
    assert value & apb.LOCKED and not value & (apb.CAL_FAIL | apb.LOL)
    trims = {s.controls.trim for s in history_since(driver, held_from)}
    assert trims == {case["dtc"]["safe_trim"]}, f"trim moved: {sorted(trims)}"
    driver.stop()


# ----------------------------------------------------------------------------
# calibration failure
# ----------------------------------------------------------------------------
@cocotb.test()
async def test_cal_fail_large_reference(dut):
    """602 MHz with full scale 0.3 of typical: range 0 (N < 18) too short at its
    ceiling, range 1 (half scale) further off: no switch, cal_fail four blocks
    after the ceiling, parked at range 0, trim 191."""
    factor = load_case()["large_reference"]["full_scale_factor"]
    bus, driver, case = await bring_up(dut, 12.04, fs_factor=factor)
    assert await wait_state(bus, driver, STATE_ACQUIRE, RING_WAIT + SEARCH_CYCLES)
    released = driver.loop.k
    assert await wait_status(bus, driver, apb.CAL_FAIL, 24000, every=32), "no cal_fail"
    flagged = driver.loop.k
    await driver.cycles(6 * 64)
    after = history_since(driver, released)
    assert all(s.controls.rng == 0 for s in after), "rng left range 0"
    trims = [s.controls.trim for s in after]
    steps = [(s.cycle, b - a) for s, a, b in zip(after[1:], trims, trims[1:]) if b != a]
    assert all(step == 1 for _, step in steps), "trim moved other than up by one"
    assert all(b - a >= 64 for (a, _), (b, _) in zip(steps, steps[1:])), "two steps in a block"
    ceiling = next(s.cycle for s in after if s.controls.trim == 191)
    assert max(trims) == 191 and all(s.controls.trim == 191 for s in after if s.cycle >= ceiling)
    # four blocks at the ceiling, then the flag (read through the status path, polled
    # every 32 cycles); a switch and a second rail would take 67 blocks more
    dut._log.info(f"trim 191 from cycle {ceiling}, cal_fail read {flagged - ceiling} cycles on")
    assert 4 * 64 <= flagged - ceiling <= 6 * 64, f"cal_fail {flagged - ceiling} after the ceiling"
    value, _ = await bus.read(apb.TRIM)
    assert value & 0xFF == 191 and value >> 8 & 1 == 0
    driver.stop()


@cocotb.test()
async def test_ofs_rail(dut):
    """A pump offset beyond the lock-point trim's range: ofs rails, locked stays low."""
    case = load_case()
    case["pump"] = dict(case["pump"], pump_offset_ps=case["ofs_range"]["pump_offset_ps"])
    bus, driver, case = await bring_up(dut, 19.8, case=case)
    assert await wait_status(bus, driver, apb.FREQ_LOCK, RING_WAIT + LOCK_CYCLES), \
        "no frequency lock"
    assert await wait_status(bus, driver, apb.OFS_RAIL, 9000, every=32), "ofs_rail never set"
    value = await status(bus)
    assert value & apb.FREQ_LOCK and not value & apb.LOCKED
    assert (await bus.read(apb.OFS))[0] == 63
    assert all(not s.controls.ofs < 0 for s in driver.history)
    driver.stop()


# ----------------------------------------------------------------------------
# loss of reference, loss of lock
# ----------------------------------------------------------------------------
@cocotb.test()
async def test_reference_loss(dut):
    """The stopped reference resets the clk_ref domain: the relock waits for the ring again."""
    bus, driver, case = await bring_up(dut, 19.8)
    assert await wait_status(bus, driver, apb.LOCKED, RING_WAIT + LOCK_CYCLES), "never locked"
    driver.reference_on = False
    await driver.cycles(80)                  # 1.6 us without an edge
    assert int(dut.rst.value) == 1, "watchdog did not reset the DTC"
    code = thermometer_code(int(dut.th.value), int(dut.bin.value))
    assert code == 64 and int(dut.trim.value) == case["dtc"]["safe_trim"]
    assert int(dut.hold.value) == 1
    value = await status(bus)
    assert value & apb.REF_LOST and not value & apb.LOCKED
    driver.reference_on = True
    assert await wait_status(bus, driver, apb.LOCKED, RING_WAIT + LOCK_CYCLES), "no relock"
    assert await status(bus) & apb.REF_LOST, "ref_lost is not sticky"
    assert await bus.write(apb.STATUS, apb.REF_LOST) == 0
    assert not await status(bus) & apb.REF_LOST
    driver.stop()


@cocotb.test()
async def test_loss_of_lock(dut):
    """The ring slows by 15 % in lock: lol flagged, a new band, lock again."""
    bus, driver, case = await bring_up(dut, 19.8)
    assert await wait_status(bus, driver, apb.LOCKED, RING_WAIT + LOCK_CYCLES), "never locked"
    band_before, _ = await bus.read(apb.BAND)
    factor = case["slow_ring"]["frequency_factor"]
    driver.replace_plant(make_plant(case, f_factor=factor))
    assert await wait_status(bus, driver, apb.LOL, 3000), "no loss of lock"
    assert await wait_status(bus, driver, apb.LOCKED, 2 * LOCK_CYCLES), "no relock"
    band_after, _ = await bus.read(apb.BAND)
    assert band_after < band_before, f"band {band_before} -> {band_after}"
    assert await status(bus) & apb.LOL, "lol is not sticky"
    assert await bus.write(apb.STATUS, apb.LOL) == 0
    assert not await status(bus) & apb.LOL
    driver.stop()


# ----------------------------------------------------------------------------
# registers
# ----------------------------------------------------------------------------
@cocotb.test()
async def test_register_refusal(dut):
    """Out-of-range words are refused with the error bit and change nothing."""
    bus = await reset(dut)
    registers = dut.registers
    fcw_before, _ = await bus.read(apb.FCW)
    assert fcw_before == apb.fcw_word(20, 0)
    for integer, fraction in ((11, 1 << 23), (20, 1), (21, 0), (8, 0), (31, 0xFFFFFF)):
        assert await bus.write(apb.FCW, apb.fcw_word(integer, fraction)) == 1
        assert (await bus.read(apb.FCW))[0] == fcw_before
        assert await status(bus) & apb.ERROR
        assert await bus.write(apb.STATUS, apb.ERROR) == 0
        assert not await status(bus) & apb.ERROR
    assert await bus.write(apb.FCW, 1 << 29 | apb.fcw_word(12, 0)) == 1
    assert (await bus.read(apb.FCW))[0] == fcw_before

    assert await bus.write(apb.TRIM, 150) == 0
    assert int(registers.trim_value.value) == 150
    for trim in (192, 255):
        assert await bus.write(apb.TRIM, trim) == 1
        assert int(registers.trim_value.value) == 150
        assert await status(bus) & apb.ERROR
    assert await bus.write(apb.TRIM, 191 | 1 << 8) == 0
    assert int(registers.trim_value.value) == 191 and int(registers.rng_value.value) == 1

    for n_value in (12.0, 15.37, 20.0):
        integer, fraction = fcw(n_value)
        assert await bus.write(apb.FCW, apb.fcw_word(integer, fraction)) == 0
        assert (await bus.read(apb.FCW))[0] == apb.fcw_word(integer, fraction)
    value, error = await bus.read(0x80)
    assert error == 1 and value == 0
    assert int(dut.pd.value) == 1 and int(dut.trim.value) == 128

    # duty monitor drive and reading
    assert await bus.write(apb.DUTY, 0x2A | 1 << 8) == 0
    assert int(dut.sel.value) == 0x2A and int(dut.cclk.value) == 1
    dut.cmp.value = 1
    await ClockCycles(dut.pclk, 3)
    value, _ = await bus.read(apb.DUTY)
    assert value == 0x2A | 1 << 8 | 1 << 16
    dut.cmp.value = 0
    await ClockCycles(dut.pclk, 3)
    assert (await bus.read(apb.DUTY))[0] == 0x2A | 1 << 8


# ----------------------------------------------------------------------------
# pump current rule
# ----------------------------------------------------------------------------
@cocotb.test()
async def test_icp_rule(dut):
    """icp equals the model's rule on the counted K_vco; a channel change restarts."""
    channels = (19.8, 12.5)
    bus, driver, case = await bring_up(dut, channels[0])
    for index, n_value in enumerate(channels):
        if index:
            integer, fraction = fcw(n_value)
            assert await bus.write(apb.FCW, apb.fcw_word(integer, fraction)) == 0
            await driver.cycles(32)
            assert apb.state_of(await status(bus)) < STATE_ACQUIRE, "no restart"
        # the first channel waits for the ring; a channel change does not
        budget = SEARCH_CYCLES + (0 if index else RING_WAIT)
        assert await wait_state(bus, driver, STATE_ACQUIRE, budget), "no release"
        await driver.cycles(8)
        count, _ = await bus.read(apb.KVCO)
        icp, _ = await bus.read(apb.ICP)
        band, _ = await bus.read(apb.BAND)
        counted = count * KVCO_PER_COUNT
        true_kvco = kvco_of(driver.plant, band)
        expected = icp_code_for(n_value, counted)
        dut._log.info("N %.2f band %d: K_vco counted %.1f MHz/V (plant %.1f), icp %d, rule %d",
                      n_value, band, counted / 1e6, true_kvco / 1e6, icp, expected)
        assert icp == expected
        assert int(dut.icp.value) == icp
        assert abs(counted / true_kvco - 1) < 0.1
        assert icp_code_for(n_value, true_kvco) in (icp - 1, icp, icp + 1)
    driver.stop()
