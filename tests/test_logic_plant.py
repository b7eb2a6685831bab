# ============================================================================
# test_logic_plant.py: the logic bench's plant and its readings
# ============================================================================
import math
import sys

import pytest

from ge.spice import ROOT

sys.path.insert(0, str(ROOT / "benches" / "logic"))
plant = pytest.importorskip("plant")

CASE = {"f_ref_hz": 50e6,
        "dtc": {"lsb_ps_at_128": 14.0, "trim_doubling": 128, "rng_scale": 0.5, "offset_ns": 1.0},
        "pump": {"pump_offset_ps": 0.0, "sign_offset_ps": 0.0, "ofs_step_ps": -2.0,
                 "sign_noise_ps": 0.0},
        "bands": {"vctrl_v": [0.45, 0.65, 0.85, 1.05, 1.25],
                  "f_mhz": [[500, 560, 600, 640, 700], [400, 440, 480, 520, 560]]}}

# 128 steps of 14 ps: one period at N = 1 / (1.792 ns x 50 MHz)
N_UNITY = 1.0 / (128 * 14e-12 * 50e6)


def test_gain_error_known_answers():
    assert plant.gain_error(CASE, N_UNITY, 128, 0) == pytest.approx(0.0, abs=1e-12)
    assert plant.gain_error(CASE, 2 * N_UNITY, 128, 1) == pytest.approx(0.0, abs=1e-12)
    assert plant.gain_error(CASE, 2 * N_UNITY, 128, 0) == pytest.approx(1.0)
    assert plant.gain_error(CASE, N_UNITY, 256, 0) == pytest.approx(1.0)
    assert plant.gain_error(CASE, N_UNITY, 0, 0) == pytest.approx(-0.5)
    assert plant.gain_error(CASE, N_UNITY, 128, 0, factor=0.3) == pytest.approx(-0.7)


def test_ideal_trim_both_ways():
    assert plant.ideal_trim(CASE, N_UNITY, 0) == pytest.approx(128)
    assert plant.ideal_trim(CASE, N_UNITY / 2, 0) == pytest.approx(256)
    assert plant.ideal_trim(CASE, N_UNITY * 2, 0) == pytest.approx(0)
    assert plant.ideal_trim(CASE, N_UNITY, 1) == pytest.approx(256)


def test_typed_case_reads():
    case = plant.load_case()
    loop_plant = plant.make_plant(case)
    assert sorted(loop_plant.bands) == list(range(16))
    assert loop_plant.ofs_step_s == pytest.approx(-2e-12)
    assert float(loop_plant.freq(0, 0.85)) == pytest.approx(1550e6)
    assert plant.kvco_of(loop_plant, 0) == pytest.approx((1607.6 - 1487.6) * 1e6 / 0.4)
    slow = plant.make_plant(case, f_factor=0.5)
    assert float(slow.freq(15, 0.45)) == pytest.approx(200.2e6)
    assert loop_plant.dtc_delay(127, 128, 0) == pytest.approx(1e-9 + 127 * 14e-12)
    assert loop_plant.dtc_delay(0, 128, 1) == pytest.approx(1e-9)


def test_kvco_of_both_bands():
    loop_plant = plant.make_plant(CASE)
    assert plant.kvco_of(loop_plant, 0) == pytest.approx(200e6)
    assert plant.kvco_of(loop_plant, 1) == pytest.approx(200e6)
    steep = dict(CASE, bands={"vctrl_v": CASE["bands"]["vctrl_v"],
                              "f_mhz": [[500, 560, 600, 700, 800], [400, 420, 480, 520, 560]]})
    steep_plant = plant.make_plant(steep)
    assert plant.kvco_of(steep_plant, 0) == pytest.approx(350e6)
    assert plant.kvco_of(steep_plant, 1) == pytest.approx(250e6)


def test_words_from_the_dut():
    assert plant.thermometer_code(0b0001111, 5) == 69
    assert plant.thermometer_code(0, 0) == 0
    assert plant.thermometer_code(0b1111111, 15) == 127
    with pytest.raises(plant.BenchError):
        plant.thermometer_code(0b0000101, 0)
    assert plant.signed7(0x40) == -64 and plant.signed7(63) == 63 and plant.signed7(0x7F) == -1


class _Signal:
    def __init__(self, text):
        self.value = text
        self._name = "probe"


def test_word_reads_bits_and_refuses_unknowns():
    assert plant.word(_Signal("0101")) == 5
    assert plant.word(_Signal("1")) == 1 and plant.word(_Signal("0")) == 0
    assert plant.word(_Signal("10000000")) == 128
    for bad in ("01X1", "Z", "U", "-", "", "0 1"):
        with pytest.raises(plant.BenchError):
            plant.word(_Signal(bad))


def test_ring_start_known_answers():
    case = {"ring_start": {"first_deficit": 0.5, "bound": 2.0, "tau_us": 10.0}}
    assert plant.ring_start_factor(case, -1.0) == pytest.approx(0.5)
    assert plant.ring_start_factor(case, 0.0) == pytest.approx(0.5)
    # the bound takes over at tau ln(bound / first) = 13.86 us
    assert plant.ring_start_factor(case, 10e-6) == pytest.approx(0.5)
    assert plant.ring_start_factor(case, 30e-6) == pytest.approx(1 - 2.0 * math.exp(-3.0))
    assert plant.ring_start_factor(case, 1e-3) == pytest.approx(1.0)
    assert plant.ring_start_factor({}, 0.0) == 1.0
    # the factor rises with time, never past 1
    factors = [plant.ring_start_factor(case, t * 1e-6) for t in range(0, 100, 5)]
    assert factors == sorted(factors) and max(factors) <= 1.0


def test_ring_start_refuses_bad_cases():
    for start in ({"first_deficit": 0.5, "bound": -2.0, "tau_us": 10.0},
                  {"first_deficit": 1.5, "bound": 2.0, "tau_us": 10.0},
                  {"first_deficit": 0.5, "bound": 2.0, "tau_us": 0.0},
                  {"first_deficit": 0.5, "bound": 2.0},
                  {"first_deficit": "half", "bound": 2.0, "tau_us": 10.0}):
        with pytest.raises(plant.BenchError):
            plant.ring_start_factor({"ring_start": start}, 1e-6)


def test_starting_plant_scales_every_band():
    loop_plant = plant.make_plant(CASE)
    full = float(loop_plant.freq(0, 0.85))
    loop_plant.start_factor = 0.25
    assert float(loop_plant.freq(0, 0.85)) == pytest.approx(0.25 * full)
    assert float(loop_plant.freq(1, 0.85)) == pytest.approx(0.25 * 480e6)
    # the curves themselves are untouched (vctrl_for reads them)
    assert loop_plant.vctrl_for(0, 600e6) == pytest.approx(0.85)
