# ============================================================================
# test_model_logic.py: ge_ctrl closed around the plant measured at one corner
# ============================================================================
"""Two cases of ge_ctrl under Icarus around model.ge_model.Loop on the plant
that the model bench measured at its corner (MODEL_PLANT, a ge.plant_io file).

test_lock_from_reset: from reset with pd set, one CTRL write clears pd and
  sets START at LOCK_N; the lock time runs from that write to the first
  STATUS read with locked set (bias start, the ring's wait, DTC reset, band
  search, K_vco count, precharge and acquisition; locked rises before the
  LMS has moved the trim). STATUS is read
  every POLL reference cycles, so the time is late by at most POLL cycles and
  one read.
test_cal_fail_reference: N = 12.04 on the calibration case's DTC (the
  reference amplitude 1.5 times the one at which the largest trim spans one
  period); the case passes only when STATUS.cal_fail comes from the LMS's
  rail: range 0's trim at TRIM_CEILING for the rail's blocks before the flag,
  with no other flag. Range 1 (half scale) cannot help a full scale that is
  too short, so ge_lms does not try it (model/lms_rule.py) and parks at
  range 0's ceiling.

Each case writes its record (MODEL_LOGIC_RECORD, JSON) only once every check
has passed; the runner (run.py) reads the figure from it.

The pump's zero and ofs step are the plant file's at the icp code and the
channel's vctrl on the band that ge_ctrl drives, followed each reference
cycle while the pump runs (the file holds the codes either side of the
rule's on every band reaching the logic's channels; a code or band without a
measured zero fails the case); the sign flop's
threshold is the file's; the sign's noise is 0 (not measured). The ring's
start after pd falls ([ring_start]) is the typed-in case's
(tests/cases/logic_plant_typical.toml: the bound and tau of ss_hot from
doc/ring_repair.md), at every corner.
"""
import json
import os
from pathlib import Path

import cocotb
from cocotb.utils import get_sim_time

import apb
from plant import LoopDriver, StartingPlant, load_case, signed7
from ge import plant_io
from ge.pump_zero import operating_point
from model import analysis
from model.ge_model import fcw
from model.lms_rule import RAIL_BLOCKS, TRIM_CEILING

LOCK_N = 19.8            # 990 MHz: the lock row's channel, range 1 (N >= 18)
CAL_N = 12.04            # 602 MHz: the calibration-failure channel
RING_WAIT = 3072         # ge_ctrl's RING_WAIT (reference cycles)
LOCK_CYCLES = 12000      # after the ring's wait: search, count, precharge, acquisition, LMS
SEARCH_CYCLES = 3000
CAL_CYCLES = 24000       # 63 trim steps of 64 decisions to the ceiling and the rail, with room
PCLK_PS = 10_000          # pclk at 100 MHz, the fastest of the register section's range
POLL = 4                 # reference cycles between STATUS reads
LOCK_CHECK = 256         # reference cycles before the flag in which the lock is checked
STATE_ACQUIRE = 4
FLAGS = apb.LOL | apb.REF_LOST | apb.ERROR


def plant_file():
    return plant_io.read_plant(os.environ["MODEL_PLANT"])


def record(values):
    Path(os.environ["MODEL_LOGIC_RECORD"]).write_text(json.dumps(values, indent=1) + "\n")


def plant_at(data, dtc, n_value):
    """The file's plant with the pump's zero and ofs step at the channel's operating point."""
    bare = plant_io.make_plant(data, dtc="lock", cls=StartingPlant)
    code, vctrl = operating_point(bare, n_value)
    plant = plant_io.make_plant(data, dtc=dtc, code=code, vctrl=vctrl, cls=StartingPlant)
    return plant, code, vctrl


async def follow_icp(dut, driver, data, n_value, used):
    """Each reference cycle, the plant's pump zero and ofs step at the icp code
    that ge_ctrl drives and the channel's vctrl on the band it drives, while the
    pump runs (pd and hold low: held, the model's pump is off); the (code, band)
    pairs used go to `used`."""
    plant, last = driver.plant, None
    while True:
        now = (int(dut.icp.value), int(dut.band.value))
        running = not int(dut.hold.value) and not int(dut.pd.value)
        if running and now != last:
            vctrl = plant.vctrl_for(now[1], n_value * plant.f_ref)
            assert vctrl is not None, f"band {now[1]} does not reach N {n_value}"
            plant.pump_offset_s = plant_io.pump_zero(data, now[0], vctrl)
            plant.ofs_step_s = plant_io.ofs_step(data, now[0])
            used.append(now)
            last = now
        await driver.cycles(1)


async def start(dut, data, plant, n_value):
    """Reset, the plant on (pd set: no reference), FCW, then one write clearing pd
    with START; returns the bus, the driver, the write's time and presetn's release (s)."""
    bus, released = await apb.reset(dut, PCLK_PS)
    driver = LoopDriver(dut, plant, case=plant_io.driver_case(data, load_case().get("ring_start")))
    driver.start()
    await driver.cycles(20)
    assert driver.ref_edges == 0, "reference edges while pd was set"
    assert int(dut.pd.value) == 1 and int(dut.rst.value) == 1
    integer, fraction = fcw(n_value)
    assert await bus.write(apb.FCW, apb.fcw_word(integer, fraction)) == 0
    began = get_sim_time("ps") * 1e-12
    assert await bus.write(apb.CTRL, apb.START) == 0
    return bus, driver, began, released


async def poll(bus, driver, mask, max_cycles, every=POLL):
    """Sim time (s) of the first STATUS read with a bit of mask set; None at the limit."""
    found = {}

    async def met():
        value = await apb.status(bus)
        if value & mask:
            found["t"] = get_sim_time("ps") * 1e-12
            found["status"] = value
            return True
        return False
    if await driver.wait_for(met, max_cycles, every):
        return found["t"], found["status"]
    return None, None


@cocotb.test()
async def test_lock_from_reset(dut):
    """Lock from reset at LOCK_N on the measured plant: the time from the CTRL
    write that clears pd and starts, to STATUS.locked."""
    data = plant_file()
    plant, code, vctrl = plant_at(data, "lock", LOCK_N)
    dut._log.info("plant %s: pump zero %.2f ps at icp %d, %.3f V; ofs step %.3f ps; sign "
                  "threshold %.2f ps", plant.corner, plant.pump_offset_s * 1e12, code, vctrl,
                  plant.ofs_step_s * 1e12, plant.sign_offset_s * 1e12)
    bus, driver, began, released = await start(dut, data, plant, LOCK_N)
    used = []
    follower = cocotb.start_soon(follow_icp(dut, driver, data, LOCK_N, used))
    t_lock, value = await poll(bus, driver, apb.LOCKED, RING_WAIT + LOCK_CYCLES)
    assert t_lock is not None, f"no lock within {RING_WAIT + LOCK_CYCLES} cycles"
    assert value & apb.BAND_DONE and value & apb.FREQ_LOCK, f"STATUS {value:#x}"
    assert not value & (apb.CAL_FAIL | FLAGS), f"STATUS {value:#x} at lock"
    band, _ = await bus.read(apb.BAND)
    icp, _ = await bus.read(apb.ICP)
    trim_word, _ = await bus.read(apb.TRIM)
    ofs_word, _ = await bus.read(apb.OFS)
    ofs = signed7(ofs_word & 0x7F)
    kvco, _ = await bus.read(apb.KVCO)
    history = driver.history
    search = [s.cycle for s in history if s.controls.mod == 16]
    assert search, "no band search (modulus 16) before lock"
    assert band in plant.bands, f"band {band} is not in the measured plant"
    nearest = analysis.band_for(plant, LOCK_N * plant.f_ref)[0]
    target = LOCK_N * plant.f_ref
    # locked in phase and frequency over the last LOCK_CHECK cycles: the mean PFD
    # error within a tenth of an output period, and the ring's cycles within one
    # of N a reference cycle (2e-4 at 990 MHz); the cycle-to-cycle error is the
    # DTC's, whose trim the LMS has not yet set (recorded, not judged)
    window = history[-LOCK_CHECK - 1:]
    signed = [s.result.error_s for s in window[1:]]
    mean = sum(signed) / len(signed)
    period = 1.0 / target
    assert abs(mean) < 0.1 * period, f"mean PFD error {mean * 1e12:.0f} ps at lock"
    integer, fraction = fcw(LOCK_N)
    gained = window[-1].result.ring_cycles - window[0].result.ring_cycles
    slip = gained - (integer + fraction / (1 << 24)) * LOCK_CHECK
    assert abs(slip) < 1, f"the ring slipped {slip:.2f} cycles in {LOCK_CHECK} at lock"
    errors = [abs(e) for e in signed]
    # the lock window must be the loop's, not the chip's start-up: hold released
    assert not history[-1].controls.hold and not history[-1].controls.pd
    follower.cancel()
    assert used[-1] == (icp, band), f"the plant's pump zero at {used[-1]}, ge_ctrl drives " \
        f"icp {icp} on band {band}"
    lock_s = t_lock - began
    dut._log.info("locked %.3f us after the start write: band %d, icp %d (rule on the plant %d), "
                  "trim %d rng %d, ofs %d; search from cycle %d", lock_s * 1e6, band, icp, code,
                  trim_word & 0xFF, trim_word >> 8 & 1, ofs, search[0] - history[0].cycle)
    record({"case": "lock", "n": LOCK_N, "corner": data["corner"],
            "lock_time_us": lock_s * 1e6, "poll_cycles": POLL,
            "from_presetn_us": (t_lock - released) * 1e6,
            "from": "the CTRL write that clears pd and sets START, after reset",
            "band": band, "band_nearest_on_plant": nearest, "icp": icp,
            "icp_rule_on_plant": code, "vctrl_lock": vctrl,
            "trim": trim_word & 0xFF, "rng": trim_word >> 8 & 1, "ofs": ofs,
            "kvco_count": kvco, "icp_codes_followed": used,
            "pump_offset_ps": plant.pump_offset_s * 1e12,
            "sign_offset_ps": plant.sign_offset_s * 1e12, "ofs_step_ps": plant.ofs_step_s * 1e12,
            "search_cycle": search[0] - history[0].cycle,
            "lock_check_cycles": LOCK_CHECK, "mean_error_ps": mean * 1e12,
            "worst_error_ps": max(errors) * 1e12, "ring_slip_cycles": slip, "status": value})
    driver.stop()


@cocotb.test()
async def test_cal_fail_reference(dut):
    """N = 12.04 on the calibration case's DTC: STATUS.cal_fail from range 0's rail."""
    data = plant_file()
    plant, code, vctrl = plant_at(data, "cal", CAL_N)
    period = 1.0 / (CAL_N * plant.f_ref)
    # the premise, on the measured curve: at the ceiling neither range spans a period
    spans = {}
    for rng in (0, 1):
        low, high = plant.dtc_delay(0, TRIM_CEILING, rng), plant.dtc_delay(127, TRIM_CEILING, rng)
        assert low is not None and high is not None, f"no DTC edge at the ceiling, range {rng}"
        spans[rng] = (high - low) * 128 / 127
        assert spans[rng] < period, f"range {rng} spans {spans[rng] * 1e9:.3f} ns at the ceiling"
    bus, driver, began, _ = await start(dut, data, plant, CAL_N)
    used = []
    follower = cocotb.start_soon(follow_icp(dut, driver, data, CAL_N, used))
    assert await driver.wait_for(lambda: any(s.controls.mod == 16 for s in driver.history),
                                 RING_WAIT + 64, 16), "no band search"
    released = None
    for _ in range(SEARCH_CYCLES // 16):
        if apb.state_of(await apb.status(bus)) >= STATE_ACQUIRE:
            released = driver.loop.k
            break
        await driver.cycles(16)
    assert released is not None, "the loop was never released"
    t_flag, value = await poll(bus, driver, apb.CAL_FAIL, CAL_CYCLES, every=32)
    assert t_flag is not None, f"no cal_fail within {CAL_CYCLES} cycles"
    assert not value & FLAGS, f"STATUS {value:#x} with cal_fail"
    flagged = driver.loop.k
    after = [s for s in driver.history if released <= s.cycle < flagged]
    assert after and all(s.controls.rng == 0 for s in after), \
        "range 1 tried where half scale cannot help"
    trims0 = [s.controls.trim for s in after]
    # range 0 rose to the ceiling and sat there for the rail's blocks before the
    # flag (one block's margin for where the driver samples the block edge), never
    # below it once it got there (a rail, not a passing visit)
    assert max(trims0) == TRIM_CEILING, f"range 0 rose only to trim {max(trims0)}"
    top = trims0.index(TRIM_CEILING)
    assert all(t == TRIM_CEILING for t in trims0[top:]), "range 0 left the ceiling"
    assert len(trims0) - top >= (RAIL_BLOCKS - 1) * 64, \
        f"range 0 at the ceiling only {len(trims0) - top} cycles before cal_fail"
    follower.cancel()
    await driver.cycles(128)
    word, _ = await bus.read(apb.TRIM)
    assert word & 0xFF == TRIM_CEILING and word >> 8 & 1 == 0, f"TRIM {word:#x} after cal_fail"
    dut._log.info("cal_fail %.3f us after the start write; range 0 at the ceiling from cycle %d, "
                  "flag at cycle %d", (t_flag - began) * 1e6, after[top].cycle, flagged)
    record({"case": "cal", "n": CAL_N, "corner": data["corner"], "cal_fail_flag": 1,
            "cal_fail_us": (t_flag - began) * 1e6, "released_cycle": released,
            "range0_ceiling_cycle": after[top].cycle,
            "flag_cycle": flagged, "trim_register": word,
            "span_at_ceiling_ns": {str(r): s * 1e9 for r, s in spans.items()},
            "period_ns": period * 1e9, "amplitude_v": data["cal_dtc"]["amplitude_v"],
            "pump_offset_ps": plant.pump_offset_s * 1e12, "icp_rule_on_plant": code,
            "icp_codes_followed": used, "locked_with_cal_fail": bool(value & apb.LOCKED),
            "status": value})
    driver.stop()
