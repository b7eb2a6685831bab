# ============================================================================
# plant_io.py: the model bench's measured plant as a JSON file
# ============================================================================
"""Writes and reads the plant that the model bench measures at one corner.

The file holds the measurements themselves, not the model's closures: the
bands' three-point curves (their slopes are K_vco; each band also carries
the K_vco that the logic counts between the vpre taps, derived and not read
back), the vpre taps, the pump
current of each icp code, R1, C1, C2, ge_vco's input on vctrl, the DTC's code
sweeps and trim scans of both ranges, the calibration-failure case's trim
scans (codes 0 and 127 at each trim and range), the pump's zero-charge
offsets by icp code and vctrl with the ofs step by code, the sign flop's
threshold, and the DTC's reset state read from ge_dtc's latches. A missing,
garbled or non-finite field is an error (PlantFileError), never a default.

Offsets are div minus ref (model.ge_model's convention), in seconds.
"""
import dataclasses
import json
import math
import re
from pathlib import Path

import numpy as np

from ge.measure import MeasureError
from model import icp_table
from model.ge_model import Plant, endpoint_dtc, measured_dtc, ranged_dtc

VERSION = 1
TOP = ("version", "corner", "f_ref", "bands", "vpre", "icp_amps", "r1", "c1", "c2", "c_in",
       "dtc", "cal_dtc", "pump", "dtc_reset")


class PlantFileError(MeasureError):
    """A plant file that is missing, garbled or incomplete."""


# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------
def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlantFileError(f"{name} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value) or (positive and value <= 0):
        raise PlantFileError(f"{name} = {value!r} is not a finite{' positive' if positive else ''}"
                             " number")
    return value


def _numbers(values, name, length=None, positive=False, allow_nan=False):
    if not isinstance(values, list) or (length is not None and len(values) != length):
        raise PlantFileError(f"{name} is not a list of {length or 'some'} numbers")
    out = []
    for k, v in enumerate(values):
        if allow_nan and v is None:
            out.append(float("nan"))
        else:
            out.append(_number(v, f"{name}[{k}]", positive))
    return out


def _field(data, key, where="plant"):
    if not isinstance(data, dict) or key not in data:
        raise PlantFileError(f"{where}: no field {key!r}")
    return data[key]


def _int(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise PlantFileError(f"{name} is {value!r}, not an integer in {low}..{high}")
    return value


def _finite_or_none(x):
    x = float(x)
    return x if math.isfinite(x) else None


# ----------------------------------------------------------------------------
# ge_dtc's reset state, from its latches
# ----------------------------------------------------------------------------
LATCH = re.compile(r"^X(LT|LB|LR|LG)(\d*)\s.*\s(ge_dtc_latch(?:_set)?)\s*$", re.I | re.M)


def dtc_reset_state(netlist_text):
    """(code, trim, rng) that ge_dtc's rst loads, from the kind of each latch
    (ge_dtc_latch resets to 0, ge_dtc_latch_set to 1): thermometer th6..th0,
    binary bin3..bin0, trim7..trim0 and rng."""
    body = re.search(r"^\.subckt\s+ge_dtc\s.*?^\.ends", netlist_text, re.I | re.M | re.S)
    if not body:
        raise PlantFileError("no ge_dtc in the netlist")
    bits = {}
    for group, index, cell in LATCH.findall(body.group(0)):
        key = (group.upper(), int(index) if index else 0)
        if key in bits:
            raise PlantFileError(f"latch X{group}{index} twice in ge_dtc")
        bits[key] = 1 if cell.lower().endswith("_set") else 0
    want = [("LT", k) for k in range(7)] + [("LB", k) for k in range(4)] \
        + [("LR", k) for k in range(8)] + [("LG", 0)]
    missing = [f"X{g}{k}" for g, k in want if (g, k) not in bits]
    if missing:
        raise PlantFileError(f"ge_dtc latches missing: {missing}")
    th = sum(bits[("LT", k)] << k for k in range(7))
    count = bin(th).count("1")
    if th != (1 << count) - 1:
        raise PlantFileError(f"ge_dtc resets th to {th:07b}, no thermometer word")
    code = (count << 4) | sum(bits[("LB", k)] << k for k in range(4))
    trim = sum(bits[("LR", k)] << k for k in range(8))
    return code, trim, bits[("LG", 0)]


# ----------------------------------------------------------------------------
# writing
# ----------------------------------------------------------------------------
def sweep_record(codes, delays, trim, rng, scans):
    """One range's code sweep and trim scan, as the file holds it."""
    return {"trim": int(trim), "rng": int(rng), "codes": [int(c) for c in codes],
            "delays_s": [_finite_or_none(d) for d in delays],
            "scan": [[int(t), float(s)] for t, s in scans]}


def kvco_taps(plant, band):
    """K_vco (Hz/V) as the logic counts it: the curve's frequencies at the vpre
    taps of psel 0 and 2, as if 0.4 V apart (a derived value, not read back)."""
    low, high = plant.freq(band, np.array([plant.vpre[0], plant.vpre[2]]))
    return float((high - low) / icp_table.KVCO_SPAN_V)


def plant_record(plant, sweeps, cal, pump, dtc_reset, extra=None):
    """The file's dict from a measured Plant (bands, filter, pump, vpre, c_in),
    the code sweeps {rng: sweep_record}, the calibration case (settings
    [(trim, rng)], measured [code 0, code 127 delays of each], amplitude V),
    the pump's table (pump_record) and the DTC's reset (code, trim, rng)."""
    settings, measured, amplitude = cal
    volts, caps = plant.c_in if plant.c_in else ((), ())
    data = {
        "version": VERSION,
        "corner": plant.corner,
        "f_ref": plant.f_ref,
        "bands": {str(b): {"vctrl_v": [float(v) for v in vc], "f_hz": [float(f) for f in fc],
                           "kvco_taps_hz_per_v": kvco_taps(plant, b)}
                  for b, (vc, fc) in sorted(plant.bands.items())},
        "vpre": [float(v) for v in plant.vpre],
        "icp_amps": [float(a) for a in plant.icp_amps],
        "r1": plant.r1, "c1": plant.c1, "c2": plant.c2,
        "c_in": {"vctrl_v": [float(v) for v in volts], "c_f": [float(c) for c in caps]},
        "dtc": {str(r): rec for r, rec in sorted(sweeps.items())},
        "cal_dtc": {"amplitude_v": float(amplitude),
                    "settings": [[int(t), int(r)] for t, r in settings],
                    "delays_s": [_finite_or_none(d) for d in measured]},
        "pump": pump,
        "dtc_reset": {"code": int(dtc_reset[0]), "trim": int(dtc_reset[1]),
                      "rng": int(dtc_reset[2])},
    }
    if extra:
        data["notes"] = extra
    return data


def pump_record(points, sign_s, ofs_steps, sign_noise_s=0.0):
    """The pump's part: points [(icp code, vctrl V, zero s, slope A)], the sign
    flop's threshold (s), the ofs step (s a code) by icp code."""
    return {"points": [[int(c), float(v), float(z), float(s)] for c, v, z, s in points],
            "sign_offset_s": float(sign_s),
            "ofs_step_s": {str(int(c)): float(s) for c, s in sorted(ofs_steps.items())},
            "sign_noise_s": float(sign_noise_s)}


def write_plant(path, data):
    """Write the file (the dict is read back and checked first)."""
    check(data)
    Path(path).write_text(json.dumps(data, indent=1) + "\n")
    return Path(path)


# ----------------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------------
def read_plant(path):
    """The checked dict of a plant file."""
    path = Path(path)
    if not path.is_file():
        raise PlantFileError(f"no plant file {path}")
    try:
        data = json.loads(path.read_text())
    except ValueError as error:
        raise PlantFileError(f"plant file {path} unreadable: {error}") from error
    check(data)
    return data


def check(data):
    """Fail unless every field is present and well formed."""
    if not isinstance(data, dict):
        raise PlantFileError("the plant is not a JSON object")
    for key in TOP:
        _field(data, key)
    if data["version"] != VERSION:
        raise PlantFileError(f"plant file version {data['version']!r}, not {VERSION}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise PlantFileError("corner is not a name")
    _number(data["f_ref"], "f_ref", True)
    bands = data["bands"]
    if not isinstance(bands, dict) or not bands:
        raise PlantFileError("bands: none")
    for key, band in bands.items():
        if not key.isdigit() or not 0 <= int(key) <= 15:
            raise PlantFileError(f"band {key!r} is not 0..15")
        v = _numbers(_field(band, "vctrl_v", f"band {key}"), f"band {key} vctrl_v")
        f = _numbers(_field(band, "f_hz", f"band {key}"), f"band {key} f_hz", len(v), True)
        if len(v) < 2 or np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
            raise PlantFileError(f"band {key}: vctrl and frequency must both rise")
    _numbers(data["vpre"], "vpre", 3, True)
    _numbers(data["icp_amps"], "icp_amps", 8, True)
    for key in ("r1", "c1", "c2"):
        _number(data[key], key, True)
    volts = _numbers(_field(data["c_in"], "vctrl_v", "c_in"), "c_in vctrl_v")
    _numbers(_field(data["c_in"], "c_f", "c_in"), "c_in c_f", len(volts), True)
    sweeps = data["dtc"]
    if not isinstance(sweeps, dict) or not sweeps:
        raise PlantFileError("dtc: no code sweep")
    for key, rec in sweeps.items():
        where = f"dtc range {key}"
        if key not in ("0", "1") or _field(rec, "rng", where) != int(key):
            raise PlantFileError(f"{where}: range key and rng disagree")
        _int(_field(rec, "trim", where), f"{where} trim", 0, 255)
        codes = _field(rec, "codes", where)
        if not isinstance(codes, list) or sorted(codes) != list(range(128)):
            raise PlantFileError(f"{where}: codes are not 0..127 once each")
        _numbers(_field(rec, "delays_s", where), f"{where} delays_s", 128)
        scan = _field(rec, "scan", where)
        if not isinstance(scan, list) or len(scan) < 2:
            raise PlantFileError(f"{where}: fewer than two trims in its scan")
        for k, pair in enumerate(scan):
            if not isinstance(pair, list) or len(pair) != 2:
                raise PlantFileError(f"{where}: scan[{k}] is not (trim, full scale)")
            _int(pair[0], f"{where} scan[{k}] trim", 0, 255)
            _number(pair[1], f"{where} scan[{k}] full scale", True)
    cal = data["cal_dtc"]
    _number(_field(cal, "amplitude_v", "cal_dtc"), "cal_dtc amplitude_v", True)
    settings = _field(cal, "settings", "cal_dtc")
    if not isinstance(settings, list) or not settings:
        raise PlantFileError("cal_dtc: no settings")
    for k, pair in enumerate(settings):
        if not isinstance(pair, list) or len(pair) != 2:
            raise PlantFileError(f"cal_dtc settings[{k}] is not (trim, rng)")
        _int(pair[0], f"cal_dtc settings[{k}] trim", 0, 255)
        _int(pair[1], f"cal_dtc settings[{k}] rng", 0, 1)
    # an end without an edge is null (None): the curve has no edge there
    _numbers(_field(cal, "delays_s", "cal_dtc"), "cal_dtc delays_s", 2 * len(settings),
             allow_nan=True)
    pump = data["pump"]
    points = _field(pump, "points", "pump")
    if not isinstance(points, list) or not points:
        raise PlantFileError("pump: no zero-charge point")
    for k, row in enumerate(points):
        if not isinstance(row, list) or len(row) != 4:
            raise PlantFileError(f"pump points[{k}] is not (code, vctrl, zero, slope)")
        _int(row[0], f"pump points[{k}] code", 0, 7)
        _number(row[1], f"pump points[{k}] vctrl", True)
        _number(row[2], f"pump points[{k}] zero")
        _number(row[3], f"pump points[{k}] slope", True)
    _number(_field(pump, "sign_offset_s", "pump"), "pump sign_offset_s")
    _number(_field(pump, "sign_noise_s", "pump"), "pump sign_noise_s")
    steps = _field(pump, "ofs_step_s", "pump")
    if not isinstance(steps, dict) or not steps:
        raise PlantFileError("pump: no ofs step")
    for key, value in steps.items():
        if not key.isdigit() or not 0 <= int(key) <= 7:
            raise PlantFileError(f"pump ofs_step_s: code {key!r} is not 0..7")
        if _number(value, f"pump ofs_step_s[{key}]") == 0:
            raise PlantFileError(f"pump ofs_step_s[{key}] is 0: ofs would not move the lock")
    reset = data["dtc_reset"]
    _int(_field(reset, "code", "dtc_reset"), "dtc_reset code", 0, 127)
    _int(_field(reset, "trim", "dtc_reset"), "dtc_reset trim", 0, 255)
    _int(_field(reset, "rng", "dtc_reset"), "dtc_reset rng", 0, 1)
    return data


# ----------------------------------------------------------------------------
# the model's pieces from the file
# ----------------------------------------------------------------------------
def sweep_curve(rec):
    """A range's measured DTC curve (model.ge_model.measured_dtc)."""
    return measured_dtc(rec["codes"], rec["delays_s"], rec["trim"], rec["rng"],
                        scales=[tuple(p) for p in rec["scan"]])


def lock_dtc(data):
    """Both ranges' measured curves as one DTC."""
    return ranged_dtc({int(r): sweep_curve(rec) for r, rec in data["dtc"].items()})


def cal_dtc(data):
    """The calibration-failure case's DTC (codes 0 and 127 at each trim, linear in code)."""
    cal = data["cal_dtc"]
    delays = [float("nan") if d is None else d for d in cal["delays_s"]]
    return endpoint_dtc([tuple(s) for s in cal["settings"]], delays)


def pump_zero(data, code, vctrl):
    """The pump's zero-charge offset (s) at icp code and vctrl: the file's points
    of that code, linear in vctrl between them. Fails for a code without points
    or a vctrl more than 50 mV outside them (never extrapolated further)."""
    rows = sorted((v, z) for c, v, z, _ in data["pump"]["points"] if c == code)
    if not rows:
        raise PlantFileError(f"no pump zero measured at icp code {code}")
    volts = [v for v, _ in rows]
    if not volts[0] - 0.05 <= vctrl <= volts[-1] + 0.05:
        raise PlantFileError(f"vctrl {vctrl:.3f} V is outside the pump zeros of code {code} "
                             f"({volts[0]:.3f} to {volts[-1]:.3f} V)")
    return float(np.interp(vctrl, volts, [z for _, z in rows]))


def ofs_step(data, code):
    steps = data["pump"]["ofs_step_s"]
    if str(code) not in steps:
        raise PlantFileError(f"no ofs step measured at icp code {code}")
    return float(steps[str(code)])


def make_plant(data, dtc="lock", code=None, vctrl=None, cls=Plant, **extra):
    """The Plant of a file. dtc: "lock" (the code sweeps) or "cal" (the
    calibration case's curve). code, vctrl: the operating point whose pump
    zero and ofs step the plant takes (both or neither; neither: 0 and the
    plant's default step, for figures that offsets do not move). cls: Plant
    or a subclass; extra: its own fields."""
    if dtc not in ("lock", "cal"):
        raise PlantFileError(f"dtc {dtc!r} is neither 'lock' nor 'cal'")
    if (code is None) != (vctrl is None):
        raise PlantFileError("an operating point needs both the icp code and vctrl")
    pump = data["pump"]
    fields = {}
    if code is not None:
        fields = dict(pump_offset_s=pump_zero(data, code, vctrl),
                      ofs_step_s=ofs_step(data, code),
                      sign_offset_s=float(pump["sign_offset_s"]),
                      sign_noise_s=float(pump["sign_noise_s"]))
    c_in = data["c_in"]
    plant = cls(bands={int(b): (np.array(rec["vctrl_v"], float), np.array(rec["f_hz"], float))
                       for b, rec in data["bands"].items()},
                dtc_delay=lock_dtc(data) if dtc == "lock" else cal_dtc(data),
                f_ref=float(data["f_ref"]), icp_amps=tuple(data["icp_amps"]),
                r1=float(data["r1"]), c1=float(data["c1"]), c2=float(data["c2"]),
                vpre=tuple(data["vpre"]), corner=f"{data['corner']} (measured)",
                c_in=(tuple(c_in["vctrl_v"]), tuple(c_in["c_f"])) if c_in["vctrl_v"] else (),
                **fields, **extra)
    plant.check()
    return plant


def with_pump(plant, data, code, vctrl):
    """A copy of plant with the pump zero, ofs step and sign threshold of an operating point."""
    return dataclasses.replace(plant, pump_offset_s=pump_zero(data, code, vctrl),
                               ofs_step_s=ofs_step(data, code),
                               sign_offset_s=float(data["pump"]["sign_offset_s"]),
                               sign_noise_s=float(data["pump"]["sign_noise_s"]))


def driver_case(data, ring_start):
    """The LoopDriver's case (benches/logic/plant.py): the DTC's reset state from
    the file; ring_start as given (the typed-in case's, doc/ring_repair.md)."""
    reset = data["dtc_reset"]
    case = {"f_ref_hz": float(data["f_ref"]),
            "dtc": {"centre_code": reset["code"], "safe_trim": reset["trim"],
                    "reset_rng": reset["rng"]}}
    if ring_start is not None:
        case["ring_start"] = dict(ring_start)
    return case
