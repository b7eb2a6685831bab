# ============================================================================
# lpf_char.py: R1, C1 and C2 of ge_lpf at a corner
# ============================================================================
"""The loop filter's element values from one small-signal run.

With 1 V AC on vctrl, node x between R1 and C1 gives R1 C1 and the input
current gives C2 and C1:

    (1 - v_x) / v_x = j w R1 C1          I / (j w) = C2 + C1 v_x

Two frequencies give C2 and C1 by least squares, then R1 from R1 C1.
"""
import numpy as np

from ge import spice
from ge.measure import MeasureError, ac_response

FREQS = (1e5, 1e6, 1e7)


def solve(freqs, v_x, current):
    """R1, C1, C2 from v(x) and the input current at each frequency (complex)."""
    freqs, v_x, current = ac_response(freqs, v_x, current, at_least=2, name="v(x)")
    w = 2 * np.pi * freqs
    rc = ((1 - v_x) / v_x / (1j * w)).real
    rows = np.column_stack([np.ones_like(w), v_x.real])
    rows = np.vstack([rows, np.column_stack([np.zeros_like(w), v_x.imag])])
    rhs = np.concatenate([(current / (1j * w)).real, (current / (1j * w)).imag])
    (c2, c1), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    if not (c1 > 0 and c2 > 0 and np.all(rc > 0)):
        raise MeasureError(f"no filter fits: C1 {c1:.3g}, C2 {c2:.3g}, R1 C1 {rc}")
    return {"r1": float(np.mean(rc) / c1), "c1": float(c1), "c2": float(c2)}


def filter_values(corner, folder=None):
    """R1, C1 and C2 of ge_lpf at the corner, from an .ac run of the cell alone."""
    folder = folder or corner.folder / "lpf"
    body = f"""
Vin vctrl 0 DC 0.9 AC 1
Xlpf vctrl 0 ge_lpf
* one point a decade: exactly FREQS
.ac dec 1 {FREQS[0]:g} {FREQS[-1]:g}
.control
run
"""
    for k, _ in enumerate(FREQS):
        body += (f"let f{k} = real(frequency[{k}])\nprint f{k}\n"
                 f"let vxr{k} = real(v(xlpf.x)[{k}])\nlet vxi{k} = imag(v(xlpf.x)[{k}])\n"
                 f"let ir{k} = -real(i(vin)[{k}])\nlet ii{k} = -imag(i(vin)[{k}])\n"
                 f"print vxr{k} vxi{k} ir{k} ii{k}\n")
    body += ".endc\n"
    got = spice.run(spice.deck("gilded-edge: loop filter values", corner, body,
                               solver="sparse"), folder, "lpf")
    try:
        freqs = [got[f"f{k}"] for k in range(len(FREQS))]
        v_x = [got[f"vxr{k}"] + 1j * got[f"vxi{k}"] for k in range(len(FREQS))]
        current = [got[f"ir{k}"] + 1j * got[f"ii{k}"] for k in range(len(FREQS))]
    except KeyError as exc:
        raise MeasureError(f"filter run printed no {exc}") from exc
    if not np.allclose(freqs, FREQS, rtol=1e-6):
        raise MeasureError(f"filter run at {freqs} Hz, not {FREQS}")
    return solve(FREQS, v_x, current)
