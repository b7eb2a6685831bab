# ============================================================================
# pump_zero.py: the pump's zero, its ofs step and the sign flop's threshold
# ============================================================================
"""Short decks of the spe bench's circuit for the model's plant, at a corner's
nominal devices (no mismatch sample).

The decks are benches/spe.py's, by import (its deck writers and readers):
ge_pfd + ge_cp + ge_lpf with ge_vco's control path on vctrl, the pump on a
ge_bias of its own, ref and div through kit inverters.
- zero: one charge deck a point (icp code, vctrl): two cycles at div - ref
  -40 and +40 ps at the sources, read at the PFD's inputs (ref0, div0); the
  line of charge against offset crosses zero at the zero-charge offset (div
  minus ref), its slope checked against the pump's current within 25 %.
  reltol 1e-4, trtol 2, steps of 1 ns at most (spe: each zero within 0.9 ps
  of reltol 1e-5 and 10 ps steps). C1 and C2 from the spe bench's .ac run of
  ge_lpf, the load on vctrl at each point's level from its .ac run at 1 MHz.
- ofs step: the DC current that ofs = +32 adds into vctrl held at 0.85 V
  (operating points at reltol 1e-4, every code's pump), over each code's
  charge slope: the lock point's move a code (s, div - ref).
- sign threshold: the spe bench's sweep of div - ref from -64 to +64 ps in
  4 ps steps at icp code 3, 0.85 V (default reltol 1e-3, steps of 1 ns at
  most; +-2 ps, the grid). Its offsets are set at the sources: the charge
  decks read the PFD's inputs within 1.3 ps of the sources' +-40 ps at tt.
"""
import copy
import importlib.util
import sys
from pathlib import Path

import numpy as np

from ge.measure import MeasureError
from ge.spe_measure import icp_current, zero_charge_offset
from model import analysis
from model.ge_model import icp_code_for

ROOT = Path(__file__).resolve().parent.parent
OFS_CODE = 32
VCTRL_GRID = 0.01        # points' vctrl rounded to 10 mV (spe: about 0.7 ps a 10 mV at most)
_SPE = None


def spe():
    """benches/spe.py as a module (its folder is not a package)."""
    global _SPE
    if _SPE is None:
        spec = importlib.util.spec_from_file_location("ge_spe_bench", ROOT / "benches" / "spe.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[spec.name] = module
        spec.loader.exec_module(module)
        _SPE = module
    return _SPE


# ----------------------------------------------------------------------------
# the points a plant needs
# ----------------------------------------------------------------------------
def operating_point(plant, n):
    """(icp code, vctrl V) of a channel as the logic runs it on the plant: the
    band search's band (vctrl nearest the search's vpre), the icp rule on
    K_vco between the vpre taps, and the vctrl of the channel on that band."""
    band, vctrl = analysis.band_for(plant, n * plant.f_ref)
    return icp_code_for(n, analysis.kvco_search(plant, band)), float(vctrl)


def grid(vctrl):
    return round(round(vctrl / VCTRL_GRID) * VCTRL_GRID, 4)


def points_for(plant, ns, neighbours=()):
    """Sorted unique (icp code, vctrl rounded to VCTRL_GRID) of the channels ns;
    for the channels in neighbours, the codes one either side too, on every
    band that reaches the channel (the logic counts K_vco and the band's
    frequency, and may pick the next code or band)."""
    out = set()
    for n in ns:
        code, vctrl = operating_point(plant, n)
        out.add((code, grid(vctrl)))
        if n in neighbours:
            levels = {grid(v) for v in (plant.vctrl_for(b, n * plant.f_ref)
                                        for b in plant.bands) if v is not None}
            out.update((c, v) for c in (code - 1, code, code + 1) if 0 <= c <= 7
                       for v in levels)
    return sorted(out)


# ----------------------------------------------------------------------------
# readers
# ----------------------------------------------------------------------------
def read_zero(w, vdd, caps, load, code):
    """(zero s, slope A, offsets s) of one charge deck's waveforms w (spe.charge_deck's
    probes): the pump's own ib from its bias diode, the offsets at the PFD's inputs,
    the charges on C1, C2 and the load."""
    s = spe()
    ib_own = s.check_start("zero", w, vdd)
    offsets = s.read_offsets(w, vdd)
    charges = s.read_charges(w, caps, load)
    zero, slope = zero_charge_offset(offsets, charges, current=icp_current(code, ib_own))
    return zero, slope, offsets


def ofs_steps(bleed, slopes, period):
    """Lock-point move (s, div - ref) a code of ofs, by icp code: bleed {code: A that
    ofs = +OFS_CODE adds into vctrl}, slopes {code: charge slope A}. A sourcing bleed
    moves the zero toward div leading (negative)."""
    out = {}
    for code, slope in slopes.items():
        if code not in bleed:
            raise MeasureError(f"no ofs bleed at icp code {code}")
        if not slope > 0 or not np.isfinite(bleed[code]):
            raise MeasureError(f"icp code {code}: slope {slope} A, bleed {bleed[code]} A")
        step = -bleed[code] * period / slope / OFS_CODE
        if step == 0:
            raise MeasureError(f"icp code {code}: ofs does not move the zero")
        out[code] = float(step)
    return out


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def nominal(corner, folder):
    """The corner at its nominal devices, its decks in folder."""
    s = spe()
    base = s.nominal_corner(corner) if corner.seed else corner
    out = copy.copy(base)
    out.folder = Path(folder)
    out.folder.mkdir(parents=True, exist_ok=True)
    return out


def measure(corner, points, folder, log=print):
    """The pump's table at points [(code, vctrl)] and the sign threshold, one deck
    at a time: {"points": [(code, vctrl, zero, slope)], "sign_offset_s",
    "ofs_step_s": {code: s}, "c1", "c2"}."""
    if not points:
        raise MeasureError("no pump points to measure")
    s = spe()
    at = nominal(corner, folder)
    s.require_vco(at)
    _, _, caps = s.bias_run(at)
    levels = sorted({v for _, v in points})
    loads = s.load_run(at, levels)
    rows, slopes = [], {}
    for k, (code, vctrl) in enumerate(points):
        name, deck = s.charge_deck(at, f"zero{k}", code, 0, vctrl, "charge")
        zero, slope, offsets = read_zero(s.run_deck(at, name, deck), at.vdd, caps,
                                         loads[(0, vctrl)], code)
        log(f"pump zero at icp {code} ({s.ICP_UNITS[code]} units), {vctrl:.2f} V: "
            f"{zero * 1e12:+.2f} ps, slope {slope * 1e6:.2f} uA, offsets at the PFD "
            + " ".join(f"{o * 1e12:+.2f}" for o in offsets) + " ps")
        rows.append((code, vctrl, zero, slope))
        slopes.setdefault(code, []).append(slope)
    bleed = s.bleed_run(at)
    steps = ofs_steps(bleed, {c: float(np.mean(v)) for c, v in slopes.items()}, s.T_REF)
    log("ofs step a code: " + ", ".join(f"icp {c} {v * 1e12:+.3f} ps"
                                        for c, v in sorted(steps.items())))
    threshold = s.sign_result(s.run_deck(at, *s.sign_deck(at)), at.vdd)
    log(f"sign flop threshold {threshold * 1e12:+.1f} ps (div - ref, 4 ps grid)")
    return {"points": rows, "sign_offset_s": float(threshold), "ofs_step_s": steps,
            "c1": caps[0], "c2": caps[1]}
