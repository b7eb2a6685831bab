# ============================================================================
# test_ge_ctrl.py: ge_ctrl closed around the loop model
# ============================================================================
import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, First, RisingEdge, Timer
from cocotb.utils import get_sim_time

import apb
from apb import status
from cases import UNKNOWN_FILE
from plant import (START_S, LoopDriver, gain_error, ideal_trim, kvco_of, load_case,
                   make_plant, ring_start_factor, signed7, thermometer_code)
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

# ge_ctrl's WATCHDOG (pclk cycles without a change of the reference toggle)
# and the clk_ref edges between two changes of that toggle (ge_watchdog)
WATCHDOG = 100
TOGGLE_EDGES = 32
# pclk in the cases: the stated range's ends (10 and 100 MHz) and a pclk from
# the reference's crystal at 25 MHz and just beside it (24.90 MHz, a period
# of 40.160 ns, even in the simulator's 1 ps steps)
PCLK_FASTEST_NS = 10.0
PCLK_SLOWEST_NS = 100.0
# reference cycles held in lock with no watchdog trip (40 us)
WATCHDOG_HOLD_CYCLES = 2000


# ----------------------------------------------------------------------------
# helpers
# ----------------------------------------------------------------------------
async def reset(dut, pclk_ns=PCLK_FASTEST_NS):
    """presetn pulsed with pclk running at a period of pclk_ns (to 1 ps)."""
    bus, _ = await apb.reset(dut, round(pclk_ns * 1000))
    return bus


async def bring_up(dut, n_value, fs_factor=1.0, case=None, pclk_ns=PCLK_FASTEST_NS,
                   plant=None, writes=(), ctrl=apb.START):
    """Reset, plant on, channel and writes written, bias and slicer on, sequencer started."""
    bus = await reset(dut, pclk_ns)
    case = case or load_case()
    driver = LoopDriver(dut, plant or make_plant(case, fs_factor=fs_factor))
    driver.start()
    integer, fraction = fcw(n_value)
    assert await bus.write(apb.FCW, apb.fcw_word(integer, fraction)) == 0
    for address, value in writes:
        assert await bus.write(address, value) == 0
    assert await bus.write(apb.CTRL, ctrl) == 0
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


class Trips:
    """Counts the watchdog's rising starved in the background."""

    def __init__(self, dut):
        self.count = 0
        self.task = cocotb.start_soon(self._watch(dut))

    async def _watch(self, dut):
        while True:
            await RisingEdge(dut.starved)
            self.count += 1

    def stop(self):
        self.task.cancel()


async def stop_reference(dut, driver, pclk_ns):
    """Stops the reference and returns the time (ns) from its last edge to starved.

    starved must rise WATCHDOG + 2 to 3 pclk periods after the toggle's last
    change, which lies up to TOGGLE_EDGES - 1 reference periods before the
    last edge (ge_watchdog); 2 ns are left for the DTC's delay.
    """
    driver.reference_on = False
    limit = (WATCHDOG + 4) * pclk_ns + TOGGLE_EDGES * driver.period * 1e9
    await First(RisingEdge(dut.starved), Timer(round(limit * 1000), unit="ps"))
    assert int(dut.starved.value) == 1, f"no starved {limit:.0f} ns after the reference stopped"
    now = get_sim_time("ns")
    last = max(s.result.t_ref for s in driver.history if s.result.ref_edge)
    delay = now - (START_S + last) * 1e9
    period_ref = driver.period * 1e9
    low = (WATCHDOG + 2) * pclk_ns - (TOGGLE_EDGES - 1) * period_ref - 2
    high = (WATCHDOG + 3) * pclk_ns + 2
    dut._log.info("pclk %.3f ns: starved %.1f ns after the last reference edge (%.0f to %.0f)",
                  pclk_ns, delay, low, high)
    assert low <= delay <= high, \
        f"starved {delay:.1f} ns after the last edge, outside {low:.0f} to {high:.0f} ns"
    await ClockCycles(dut.pclk, 2)
    assert int(dut.rst.value) == 1, "watchdog did not reset the DTC"
    # the clk_ref domain's reset reaches STATUS through its pclk synchroniser
    await ClockCycles(dut.pclk, 8)
    return delay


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
    assert not value & (apb.LOL | apb.CAL_FAIL | apb.REF_LOST | apb.ERROR | apb.NO_BAND
                        | apb.LOL_FINE)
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
# release above the channel
# ----------------------------------------------------------------------------
@cocotb.test()
async def test_release_above_channel(dut):
    """N 18.8 (940 MHz): ge_band picks band 6, 961.7 MHz at the search point (0.85 V), so the
    loop is released with the ring 2.3 % fast and the divider leading; it locks within the
    budget of the other bring-ups, vctrl falling to band 6's 0.756 V."""
    n_value = 18.8
    bus, driver, case = await bring_up(dut, n_value)
    start = driver.loop.k
    budget = RING_WAIT + LOCK_CYCLES
    assert await wait_state(bus, driver, STATE_ACQUIRE, RING_WAIT + SEARCH_CYCLES), "no release"
    released = driver.loop.k
    band = int(dut.band.value)
    target = n_value * case["f_ref_hz"]
    nominal = make_plant(case)
    at_search = float(nominal.freq(band, nominal.vpre[1]))
    dut._log.info("N %.2f: band %d, %.1f MHz at the search point against %.1f MHz", n_value,
                  band, at_search / 1e6, target / 1e6)
    assert at_search > target, f"band {band} at {at_search / 1e6:.1f} MHz: not above the channel"
    locked = await wait_status(bus, driver, apb.LOCKED, budget - (driver.loop.k - start))
    after = history_since(driver, released)
    vctrl = [s.result.vctrl for s in after]
    tail = after[-129:]
    f_out = (tail[-1].result.ring_cycles - tail[0].result.ring_cycles) * case["f_ref_hz"] / 128
    text = (f"{driver.loop.k - released} cycles after the release: vctrl {min(vctrl):.3f} to "
            f"{max(vctrl):.3f} V, {vctrl[-1]:.3f} V at the end; the last 128 cycles at "
            f"{f_out / 1e6:.3f} MHz ({(f_out / target - 1) * 1e6:+.0f} ppm)")
    dut._log.info("%s: %s", "locked" if locked else "no lock", text)
    assert locked, f"never locked: {text}"
    value = await status(bus)
    assert value & apb.FREQ_LOCK and not value & (apb.LOL | apb.NO_BAND | apb.CAL_FAIL)
    assert all(s.controls.band == band for s in after), "the band changed after the release"
    v_lock = nominal.vctrl_for(band, target)
    assert abs(vctrl[-1] - v_lock) < 0.05, f"vctrl {vctrl[-1]:.3f} V against {v_lock:.3f} V"
    driver.stop()


# ----------------------------------------------------------------------------
# LMS
# ----------------------------------------------------------------------------
async def lms_case(dut, n_value, rng_expected):
    bus, driver, case = await bring_up(dut, n_value)
    assert await wait_state(bus, driver, STATE_TRACK, RING_WAIT + CAL_CYCLES), "LMS never settled"
    value = await status(bus)
    assert value & apb.LOCKED and not value & (apb.CAL_FAIL | apb.LOL | apb.LOL_FINE)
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
async def watchdog_hold(dut, pclk_ns):
    """Lock with pclk at pclk_ns, then 40 us in lock: no trip of the watchdog."""
    bus, driver, case = await bring_up(dut, 19.8, pclk_ns=pclk_ns)
    trips = Trips(dut)
    assert await wait_status(bus, driver, apb.LOCKED, RING_WAIT + LOCK_CYCLES), "never locked"
    await driver.cycles(WATCHDOG_HOLD_CYCLES)
    value = await status(bus)
    dut._log.info("pclk %.3f ns: %d trips of the watchdog up to %d cycles after lock", pclk_ns,
                  trips.count, WATCHDOG_HOLD_CYCLES)
    assert trips.count == 0, f"{trips.count} watchdog trips with the reference running"
    assert value & apb.LOCKED and not value & (apb.REF_LOST | apb.LOL)
    trips.stop()
    return bus, driver, case


async def watchdog_case(dut, pclk_ns):
    """No trip in lock; a real loss caught in time; edges back release the domain."""
    bus, driver, case = await watchdog_hold(dut, pclk_ns)
    await stop_reference(dut, driver, pclk_ns)
    value = await status(bus)
    assert value & apb.REF_LOST and not value & apb.LOCKED
    driver.reference_on = True
    # the divided toggle runs on its own reset: the first TOGGLE_EDGES edges release the domain
    released = await driver.wait_for(lambda: int(dut.starved.value) == 0, TOGGLE_EDGES + 16)
    assert released, "starved held with the reference back"
    assert await wait_state(bus, driver, STATE_RING_WAIT, 64, every=4), \
        "the clk_ref domain did not leave its reset"
    assert int(dut.rst.value) == 0
    driver.stop()


@cocotb.test()
async def test_watchdog_pclk_10mhz(dut):
    """pclk at the slowest end of its range."""
    await watchdog_case(dut, PCLK_SLOWEST_NS)


@cocotb.test()
async def test_watchdog_pclk_25mhz(dut):
    """pclk at 25 MHz from the reference's crystal: the toggle must not alias."""
    await watchdog_case(dut, 40.0)


@cocotb.test()
async def test_watchdog_pclk_24p9mhz(dut):
    """pclk at 24.90 MHz, beside the alias."""
    await watchdog_case(dut, 40.16)


@cocotb.test()
async def test_reference_loss(dut):
    """pclk at the fastest end (100 MHz): no trip in lock; the stopped reference resets the
    clk_ref domain in time, and the relock waits for the ring again."""
    bus, driver, case = await watchdog_hold(dut, PCLK_FASTEST_NS)
    await stop_reference(dut, driver, PCLK_FASTEST_NS)
    code = thermometer_code(int(dut.th.value), int(dut.bin.value))
    assert code == 64 and int(dut.trim.value) == case["dtc"]["safe_trim"]
    await driver.cycles(4)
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
    assert not await status(bus) & apb.LOL_FINE, "a loss the window count sees flagged as slips"
    assert await wait_status(bus, driver, apb.LOCKED, 2 * LOCK_CYCLES), "no relock"
    band_after, _ = await bus.read(apb.BAND)
    assert band_after < band_before, f"band {band_before} -> {band_after}"
    assert await status(bus) & apb.LOL, "lol is not sticky"
    assert await bus.write(apb.STATUS, apb.LOL) == 0
    assert not await status(bus) & apb.LOL
    driver.stop()


async def small_shortfall_case(dut, n_value, budget):
    """In lock every band slows, in steps of 1 % or less 256 cycles apart (a drift), until the
    locked band tops out 0.5 % under the channel: lol and lol_fine within budget cycles of the
    last step, every window count within +-1 till then, and a faster band locks."""
    bus, driver, case = await bring_up(dut, n_value)
    assert await wait_status(bus, driver, apb.LOCKED, RING_WAIT + LOCK_CYCLES), "never locked"
    band_before, _ = await bus.read(apb.BAND)
    target = n_value * case["f_ref_hz"]
    nominal = make_plant(case)
    top = float(nominal.freq(band_before, nominal.v_high))
    factor = case["small_shortfall"]["band_top"] * target / top
    steps = math.ceil(math.log(factor) / math.log(0.99))
    for step in np.geomspace(1.0, factor, steps + 1)[1:-1]:
        driver.replace_plant(make_plant(case, f_factor=float(step)))
        await driver.cycles(256)
    value = await status(bus)
    assert value & apb.FREQ_LOCK and not value & apb.LOL, f"the drift lost lock: STATUS {value:#x}"
    driver.replace_plant(make_plant(case, f_factor=factor))
    changed = driver.loop.k
    dut._log.info("N %.2f: band %d's top %.1f MHz slowed in %d steps to %.1f MHz against %.1f",
                  n_value, band_before, top / 1e6, steps, top * factor / 1e6, target / 1e6)
    assert await wait_status(bus, driver, apb.LOL, budget, every=32), "no loss of lock"
    lost = driver.loop.k - changed
    value = await status(bus)
    assert value & apb.LOL_FINE, f"lol without lol_fine: STATUS {value:#x}"
    # what a window count could see, from the divider's edges up to the restart (the loop
    # held): every window of 128 cycles, at every start, within +-1
    edges = []
    for sample in history_since(driver, changed):
        if sample.controls.hold:
            break
        edges.append(len(sample.result.div_edges))
    total = np.concatenate(([0], np.cumsum(edges)))
    worst = int(np.max(np.abs(total[128:] - total[:-128] - 128)))
    dut._log.info("lol %d cycles after the last step, the loop held %d cycles after it; windows "
                  "of 128 off by %d at most", lost, len(edges), worst)
    assert len(edges) >= 256 and worst <= 1, "a window count would have seen it"
    assert await wait_status(bus, driver, apb.LOCKED, 2 * LOCK_CYCLES), "no relock"
    band_after, _ = await bus.read(apb.BAND)
    assert band_after < band_before, f"band {band_before} -> {band_after}"
    value = await status(bus)
    assert value & apb.LOL and value & apb.LOL_FINE, "lol_fine is not sticky"
    assert await bus.write(apb.STATUS, apb.LOL_FINE) == 0
    value = await status(bus)
    assert not value & apb.LOL_FINE and value & apb.LOL
    driver.stop()


# ge_lock's one-sided signs that end a lock: 128 blocks of 64 reference cycles
SIGN_RUN = 128 * 64
# ge_lock's span for a second cycle slip
SLIP_SPAN = 4096


@cocotb.test()
async def test_loss_of_lock_small(dut):
    """N 19.8, 0.5 % short: the divider's edges park where the modulus word changes and
    every window counts 128; the one-sided sign (ge_lock) flags the loss."""
    await small_shortfall_case(dut, 19.8, SIGN_RUN + 2000)


@cocotb.test()
async def test_loss_of_lock_small_integer(dut):
    """N 20.0, 0.5 % short: the divider slips one cycle in about 200; the second slip flags
    the loss."""
    await small_shortfall_case(dut, 20.0, SLIP_SPAN)


# ----------------------------------------------------------------------------
# no band reaches the channel
# ----------------------------------------------------------------------------
ACQUIRE_CYCLES = 8192      # ge_seq: the acquire's time-out


async def no_band_case(dut, n_value, factor, end_band):
    """Every band scaled by factor: the search ends at end_band, the acquire times out,
    no_band and lol say why, and the sequencer tries again."""
    case = load_case()
    plant = make_plant(case, f_factor=factor)
    target = n_value * case["f_ref_hz"]
    reach = [float(plant.freq(end_band, v)) for v in (plant.v_low, plant.v_high)]
    assert not reach[0] <= target <= reach[1], f"band {end_band} reaches the channel"
    bus, driver, case = await bring_up(dut, n_value, plant=plant)
    assert await wait_state(bus, driver, STATE_ACQUIRE, RING_WAIT + SEARCH_CYCLES), "no release"
    released = driver.loop.k
    assert not await status(bus) & apb.NO_BAND
    assert await wait_status(bus, driver, apb.NO_BAND, ACQUIRE_CYCLES + 200, every=32), \
        "no_band never set"
    waited = driver.loop.k - released
    value = await status(bus)
    dut._log.info("N %.2f, bands x %.2f: no_band %d cycles after the release, STATUS %#x",
                  n_value, factor, waited, value)
    assert waited >= ACQUIRE_CYCLES - 64, "no_band before the acquire's time-out"
    assert value & apb.LOL and not value & (apb.LOCKED | apb.FREQ_LOCK)
    assert apb.state_of(value) < STATE_ACQUIRE, "no new search"
    assert all(s.controls.band == end_band
               for s in history_since(driver, released)[:ACQUIRE_CYCLES - 64])
    # the next search ends at the same band again, no_band held
    assert await wait_state(bus, driver, STATE_ACQUIRE, SEARCH_CYCLES), "no second release"
    assert int(dut.band.value) == end_band and await status(bus) & apb.NO_BAND
    driver.stop()


@cocotb.test()
async def test_no_band(dut):
    """Every band 45 % slow at 990 MHz: the fastest band, 0, tops out under the channel."""
    await no_band_case(dut, 19.8, load_case()["no_band"]["frequency_factor"], 0)


@cocotb.test()
async def test_no_band_fast(dut):
    """Every band 60 % fast at 600 MHz: the slowest band, 15, starts above the channel."""
    await no_band_case(dut, 12.0, load_case()["no_band"]["fast_factor"], 15)


# ----------------------------------------------------------------------------
# overrides
# ----------------------------------------------------------------------------
@cocotb.test()
async def test_ctrl_overrides(dut):
    """band (from the start), icp and ofs (in lock) overridden: seen on the outputs and read
    back; released, each returns to the logic's own value, ofs from the overridden one."""
    n_value = 19.8
    band_forced = 5
    bus, driver, case = await bring_up(dut, n_value, writes=((apb.BAND, band_forced),),
                                       ctrl=apb.START | apb.BAND_OVERRIDE)
    start = driver.loop.k
    assert await wait_status(bus, driver, apb.LOCKED, RING_WAIT + LOCK_CYCLES), "never locked"
    target = n_value * case["f_ref_hz"]
    # the search counted the forced band at every step (faster than the channel), so its
    # own result is the slowest band
    searched = int(dut.band_search.value)
    assert searched == 15, f"search ended at band {searched}"
    assert all(s.controls.band == band_forced for s in history_since(driver, start)
               if s.cycle > start + 16)
    assert (await bus.read(apb.BAND))[0] == band_forced
    v_lock = driver.plant.vctrl_for(band_forced, target)
    assert abs(driver.history[-1].result.vctrl - v_lock) < 0.05

    icp_rule = int(dut.icp.value)
    icp_forced = 0 if icp_rule >= 4 else 7
    ofs_before = signed7(int(dut.ofs.value))
    ofs_forced = ofs_before + 20
    assert await bus.write(apb.ICP, icp_forced) == 0
    assert await bus.write(apb.OFS, ofs_forced & 0x7F) == 0
    forced = apb.START | apb.BAND_OVERRIDE | apb.ICP_OVERRIDE | apb.OFS_OVERRIDE
    assert await bus.write(apb.CTRL, forced) == 0
    await driver.cycles(16)
    written = driver.loop.k
    await driver.cycles(256)
    assert int(dut.icp.value) == icp_forced and signed7(int(dut.ofs.value)) == ofs_forced
    assert all(s.controls.icp == icp_forced and s.controls.ofs == ofs_forced
               for s in history_since(driver, written))
    assert (await bus.read(apb.ICP))[0] == icp_forced
    assert signed7((await bus.read(apb.OFS))[0]) == ofs_forced
    assert (await bus.read(apb.CTRL))[0] == forced
    assert await status(bus) & apb.FREQ_LOCK

    assert await bus.write(apb.CTRL, apb.START | apb.BAND_OVERRIDE) == 0
    await driver.cycles(8)
    released = driver.loop.k
    await driver.cycles(64 * 8)
    ofs_after = [s.controls.ofs for s in history_since(driver, released)]
    dut._log.info("icp %d forced %d; ofs %d forced %d, after release %d to %d", icp_rule,
                  icp_forced, ofs_before, ofs_forced, min(ofs_after), max(ofs_after))
    assert int(dut.icp.value) == icp_rule
    assert abs(ofs_after[0] - ofs_forced) <= 1, f"ofs released to {ofs_after[0]}"
    assert ofs_after[-1] < ofs_forced, "ofs does not walk back"

    assert await bus.write(apb.CTRL, apb.START) == 0
    await driver.cycles(8)
    assert int(dut.band.value) == searched, "band not released to the search's"
    assert await wait_status(bus, driver, apb.LOL, 2000), "band released without a restart"
    assert await wait_status(bus, driver, apb.LOCKED, 2 * LOCK_CYCLES), "no relock"
    band, _ = await bus.read(apb.BAND)
    assert band in best_bands(driver.plant, target, 0.02), f"relocked in band {band}"
    driver.stop()


@cocotb.test()
async def test_trim_release(dut):
    """TRIM 191 written in lock over the LMS's trim, then released: the LMS walks back from
    191, not from the safe trim, to where it had settled."""
    n_value = 19.8
    bus, driver, case = await bring_up(dut, n_value)
    assert await wait_state(bus, driver, STATE_TRACK, RING_WAIT + CAL_CYCLES), "LMS never settled"
    trims = [s.controls.trim for s in driver.history[-640:]]
    settled = sum(trims) / len(trims)
    rng = int(dut.rng.value)
    assert settled < 191 - 16, f"trim settled at {settled:.1f}, too near 191 for the case"
    assert await bus.write(apb.TRIM, 191 | rng << 8) == 0
    assert await bus.write(apb.CTRL, apb.START | apb.TRIM_OVERRIDE) == 0
    await driver.cycles(16)
    written = driver.loop.k
    await driver.cycles(256)
    assert all(s.controls.trim == 191 and s.controls.rng == rng
               for s in history_since(driver, written))
    assert (await bus.read(apb.TRIM))[0] == 191 | rng << 8
    assert await bus.write(apb.CTRL, apb.START) == 0
    released = driver.loop.k

    async def back():
        return abs(int(dut.trim.value) - settled) <= 2
    assert await driver.wait_for(back, 64 * 80, every=64), "trim did not walk back"
    after = [s.controls.trim for s in history_since(driver, released)]
    dut._log.info("trim settled %.1f; from 191 back within 2 in %d cycles, %d to %d", settled,
                  driver.loop.k - released, min(after), max(after))
    assert after[0] == 191, f"released to {after[0]}"
    assert min(after) >= settled - 3, f"trim went to {min(after)}"
    assert all(b <= a for a, b in zip(after, after[1:])), "trim did not walk down"
    assert all(s.controls.rng == rng for s in history_since(driver, released))
    assert await status(bus) & apb.LOCKED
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


# ----------------------------------------------------------------------------
# integer channel, last: its 10^5 cycles slow the cases run after it in the
# same simulator (about two times, a cause not found)
# ----------------------------------------------------------------------------
class Changes:
    """Every value a signal takes, from now on, watched in the background."""

    def __init__(self, signal):
        self.signal = signal
        self.values = {int(signal.value)}
        self.count = 0
        self.task = cocotb.start_soon(self._watch())

    async def _watch(self):
        while True:
            await self.signal.value_change
            self.count += 1
            self.values.add(int(self.signal.value))

    def stop(self):
        self.task.cancel()


# reference cycles of the integer channel's hold in lock
INTEGER_HOLD_CYCLES = 100_000


@cocotb.test()
async def test_integer_channel(dut):
    """N = 20.0: locked holds and trim stays at its safe value for 10^5 cycles, the residue
    having no spread."""
    bus, driver, case = await bring_up(dut, 20.0)
    assert await wait_status(bus, driver, apb.LOCKED, RING_WAIT + LOCK_CYCLES), "never locked"
    trim = Changes(dut.trim)
    rng = Changes(dut.rng)
    held_from = driver.loop.k
    reads = 0
    while driver.loop.k - held_from < INTEGER_HOLD_CYCLES:
        await driver.cycles(5000)
        del driver.history[:-64]                 # the hold's history is not kept
        value = await status(bus)
        reads += 1
        assert value & apb.LOCKED and not value & (apb.CAL_FAIL | apb.LOL | apb.LOL_FINE), \
            f"STATUS {value:#x} {driver.loop.k - held_from} cycles into the hold"
    dut._log.info("integer hold: %d cycles, %d reads, trim values %s, %d changes",
                  driver.loop.k - held_from, reads, sorted(trim.values), trim.count)
    assert trim.values == {case["dtc"]["safe_trim"]} and trim.count == 0, \
        f"trim moved: {sorted(trim.values)}"
    assert rng.count == 0
    trim.stop()
    rng.stop()
    driver.stop()
