# ============================================================================
# test_plant_io.py: the measured plant's file, written and read back
# ============================================================================
import copy
import json
import math

import numpy as np
import pytest

from ge import plant_io
from ge.plant_io import PlantFileError
from ge.spice import ROOT
from model.ge_model import Plant, endpoint_dtc, measured_dtc

COARSE = [0, 64, 128, 192, 255]


def synthetic():
    """A small plant file's dict: two bands, both ranges' sweeps, a cal case, a pump table."""
    bands = {3: (np.array([0.45, 0.85, 1.25]), np.array([900e6, 1000e6, 1100e6])),
             4: (np.array([0.45, 0.85, 1.25]), np.array([800e6, 900e6, 1000e6]))}
    plant = Plant(bands=bands, r1=33e3, c1=17.7e-12, c2=1.38e-12, corner="tt",
                  c_in=((0.45, 0.85, 1.25), (0.58e-12, 0.34e-12, 0.28e-12)),
                  icp_amps=tuple(10e-6 * k for k in range(1, 9)), vpre=(0.648, 0.848, 1.047))
    codes = list(range(127, -1, -1))
    sweeps = {}
    for rng, trim, scale in ((0, 61, 1.6e-9), (1, 141, 1.0e-9)):
        delays = [1e-9 + c / 127 * scale for c in codes]
        scans = [(t, scale * (0.6 + 0.4 * t / 128)) for t in COARSE]
        sweeps[rng] = plant_io.sweep_record(codes, delays, trim, rng, scans)
    settings = [(t, r) for r in (0, 1) for t in COARSE]
    measured = []
    for t, r in settings:
        measured += [1e-9, 1e-9 + (0.7e-9 + 1e-12 * t) / (1 + r)]
    measured[1] = float("nan")          # trim 0, range 0: code 127 gave no edge
    pump = plant_io.pump_record([(2, 0.80, -10e-12, 13e-6), (2, 1.00, -6e-12, 13e-6),
                                 (1, 0.90, -9e-12, 12e-6)], 6e-12, {1: -1.7e-12, 2: -1.8e-12})
    return plant_io.plant_record(plant, sweeps, (settings, measured, 0.99), pump, (64, 128, 0))


def test_round_trip_keeps_every_measurement(tmp_path):
    data = synthetic()
    path = plant_io.write_plant(tmp_path / "plant.json", data)
    back = plant_io.read_plant(path)
    assert back["bands"]["3"]["f_hz"] == [900e6, 1000e6, 1100e6]
    plant = plant_io.make_plant(back)
    assert sorted(plant.bands) == [3, 4]
    assert plant.freq(4, 0.65) == pytest.approx(850e6)
    assert plant.kvco(3, 1.0) == pytest.approx(250e6)
    assert (plant.r1, plant.c1, plant.c2) == (33e3, 17.7e-12, 1.38e-12)
    assert plant.c_vco(0.85) == pytest.approx(0.34e-12)
    assert plant.vpre == (0.648, 0.848, 1.047) and plant.icp_amps[7] == pytest.approx(80e-6)
    # the sweeps' curves, range by range, as the bench builds them
    for rng, trim, scale in ((0, 61, 1.6e-9), (1, 141, 1.0e-9)):
        rec = data["dtc"][str(rng)]
        direct = measured_dtc(rec["codes"], rec["delays_s"], trim, rng,
                              scales=[tuple(p) for p in rec["scan"]])
        for code in (0, 37, 127):
            assert plant.dtc_delay(code, trim, rng) == pytest.approx(direct(code, trim, rng))
        assert plant.dtc_delay(127, trim, rng) - plant.dtc_delay(0, trim, rng) \
            == pytest.approx(scale)
    # no pump point asked: offsets 0
    assert plant.pump_offset_s == 0.0 and plant.sign_offset_s == 0.0


def test_cal_curve_and_its_missing_edge(tmp_path):
    back = plant_io.read_plant(plant_io.write_plant(tmp_path / "p.json", synthetic()))
    plant = plant_io.make_plant(back, dtc="cal")
    cal = back["cal_dtc"]
    direct = endpoint_dtc([tuple(s) for s in cal["settings"]],
                          [float("nan") if d is None else d for d in cal["delays_s"]])
    assert plant.dtc_delay(127, 192, 1) == pytest.approx(direct(127, 192, 1))
    assert plant.dtc_delay(127, 192, 1) - plant.dtc_delay(0, 192, 1) \
        == pytest.approx((0.7e-9 + 192e-12) / 2)
    # trim 0 of range 0 had no code-127 edge: no edge near it, never a made-up one
    assert plant.dtc_delay(127, 10, 0) is None
    assert cal["delays_s"][1] is None


def test_pump_at_an_operating_point():
    data = synthetic()
    plant = plant_io.make_plant(data, code=2, vctrl=0.9)
    assert plant.pump_offset_s == pytest.approx(-8e-12)       # midway between -10 and -6
    assert plant.ofs_step_s == pytest.approx(-1.8e-12)
    assert plant.sign_offset_s == pytest.approx(6e-12)
    assert plant_io.pump_zero(data, 2, 1.04) == pytest.approx(-6e-12)   # held within 50 mV
    with pytest.raises(PlantFileError):
        plant_io.pump_zero(data, 2, 1.10)                     # beyond 50 mV: not extrapolated
    with pytest.raises(PlantFileError):
        plant_io.pump_zero(data, 5, 0.9)                      # a code never measured
    with pytest.raises(PlantFileError):
        plant_io.make_plant(data, code=2)                     # vctrl missing
    other = plant_io.with_pump(plant, data, 1, 0.9)
    assert other.pump_offset_s == pytest.approx(-9e-12) and other.ofs_step_s == -1.7e-12
    case = plant_io.driver_case(data, {"first_deficit": 0.5, "bound": 1.8, "tau_us": 7.4})
    assert case["dtc"] == {"centre_code": 64, "safe_trim": 128, "reset_rng": 0}
    assert case["ring_start"]["tau_us"] == 7.4 and case["f_ref_hz"] == 50e6


@pytest.mark.parametrize("key", plant_io.TOP)
def test_a_missing_field_fails(tmp_path, key):
    data = synthetic()
    del data[key]
    path = tmp_path / "p.json"
    path.write_text(json.dumps(data))
    with pytest.raises(PlantFileError):
        plant_io.read_plant(path)


def _garble(data, how):
    if how == "string_r1":
        data["r1"] = "33k"
    elif how == "bool_c2":
        data["c2"] = True
    elif how == "band_falls":
        data["bands"]["3"]["f_hz"] = [1000e6, 900e6, 1100e6]
    elif how == "band_short":
        data["bands"]["4"]["f_hz"] = [800e6, 900e6]
    elif how == "band_key":
        data["bands"]["16"] = data["bands"]["3"]
    elif how == "codes_missing":
        rec = data["dtc"]["0"]
        rec["codes"], rec["delays_s"] = rec["codes"][:-1], rec["delays_s"][:-1]
    elif how == "delay_null":
        data["dtc"]["1"]["delays_s"][5] = None
    elif how == "range_swapped":
        data["dtc"]["0"]["rng"] = 1
    elif how == "scan_short":
        data["dtc"]["1"]["scan"] = data["dtc"]["1"]["scan"][:1]
    elif how == "cal_length":
        data["cal_dtc"]["delays_s"].pop()
    elif how == "cal_rng":
        data["cal_dtc"]["settings"][0][1] = 2
    elif how == "pump_nan":
        data["pump"]["points"][0][2] = float("nan")
    elif how == "pump_code":
        data["pump"]["points"][0][0] = 8
    elif how == "ofs_zero":
        data["pump"]["ofs_step_s"]["2"] = 0.0
    elif how == "no_sign":
        del data["pump"]["sign_offset_s"]
    elif how == "reset_trim":
        data["dtc_reset"]["trim"] = 256
    elif how == "version":
        data["version"] = 0
    elif how == "icp_count":
        data["icp_amps"] = data["icp_amps"][:7]
    return data


@pytest.mark.parametrize("how", ["string_r1", "bool_c2", "band_falls", "band_short", "band_key",
                                 "codes_missing", "delay_null", "range_swapped", "scan_short",
                                 "cal_length", "cal_rng", "pump_nan", "pump_code", "ofs_zero",
                                 "no_sign", "reset_trim", "version", "icp_count"])
def test_a_garbled_field_fails(tmp_path, how):
    data = _garble(copy.deepcopy(synthetic()), how)
    with pytest.raises(PlantFileError):
        plant_io.write_plant(tmp_path / "w.json", data)
    path = tmp_path / "r.json"
    # nan is not JSON: the writer refuses it, and a file holding NaN fails on reading
    path.write_text(json.dumps(data))
    with pytest.raises(PlantFileError):
        plant_io.read_plant(path)


def test_no_file_or_no_json_fails(tmp_path):
    with pytest.raises(PlantFileError):
        plant_io.read_plant(tmp_path / "none.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"version": 1, "corner": ')
    with pytest.raises(PlantFileError):
        plant_io.read_plant(bad)
    bad.write_text("[1, 2]")
    with pytest.raises(PlantFileError):
        plant_io.read_plant(bad)
    with pytest.raises(PlantFileError):
        plant_io.make_plant(synthetic(), dtc="ideal")


def test_dtc_reset_state_from_the_latches():
    text = (ROOT / "ip" / "ge_dtc.spice").read_text()
    assert plant_io.dtc_reset_state(text) == (64, 128, 0)
    # trim7's latch made a reset-to-zero one: trim 0
    swapped = text.replace("trq7 trn7 ge_dtc_latch_set", "trq7 trn7 ge_dtc_latch")
    assert plant_io.dtc_reset_state(swapped) == (64, 0, 0)
    # th4 set as well: code 80; th6 alone set: no thermometer word
    more = text.replace("thq4 thn4 ge_dtc_latch", "thq4 thn4 ge_dtc_latch_set")
    assert plant_io.dtc_reset_state(more) == (80, 128, 0)
    broken = text.replace("thq6 thn6 ge_dtc_latch", "thq6 thn6 ge_dtc_latch_set")
    with pytest.raises(PlantFileError):
        plant_io.dtc_reset_state(broken)
    lines = [ln for ln in text.splitlines() if not ln.startswith("XLG ")]
    with pytest.raises(PlantFileError):
        plant_io.dtc_reset_state("\n".join(lines))
    with pytest.raises(PlantFileError):
        plant_io.dtc_reset_state("* no cell here\n")


def test_written_numbers_are_the_measured_ones(tmp_path):
    data = synthetic()
    path = plant_io.write_plant(tmp_path / "p.json", data)
    raw = json.loads(path.read_text())
    assert raw["pump"]["points"][0] == [2, 0.8, -10e-12, 13e-6]
    # K_vco between the taps 0.648 and 1.047 V on band 3's 250 MHz/V, scaled to 0.4 V
    assert raw["bands"]["3"]["kvco_taps_hz_per_v"] == pytest.approx(250e6 * 0.399 / 0.4)
    assert raw["dtc"]["0"]["trim"] == 61 and raw["dtc"]["0"]["codes"][0] == 127
    assert math.isclose(raw["dtc"]["0"]["delays_s"][0], 1e-9 + 1.6e-9)
