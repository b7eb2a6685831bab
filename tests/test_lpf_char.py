# ============================================================================
# test_lpf_char.py: loop filter values from an AC response
# ============================================================================
import numpy as np
import pytest

from ge import lpf_char
from ge.measure import MeasureError

R1, C1, C2 = 33.5e3, 17.7e-12, 1.37e-12


def response(r1, c1, c2, freqs=lpf_char.FREQS):
    s = 2j * np.pi * np.asarray(freqs)
    v_x = 1 / (1 + s * r1 * c1)
    current = s * c2 + s * c1 * v_x
    return v_x, current


def test_known_filter():
    got = lpf_char.solve(lpf_char.FREQS, *response(R1, C1, C2))
    assert got["r1"] == pytest.approx(R1, rel=1e-6)
    assert got["c1"] == pytest.approx(C1, rel=1e-6)
    assert got["c2"] == pytest.approx(C2, rel=1e-6)


def test_doubled_and_swapped_elements_are_seen():
    got = lpf_char.solve(lpf_char.FREQS, *response(2 * R1, C1, C2))
    assert got["r1"] == pytest.approx(2 * R1, rel=1e-6)
    # C1 and C2 swapped: the larger capacitor is read on the other side
    got = lpf_char.solve(lpf_char.FREQS, *response(R1, C2, C1))
    assert got["c1"] == pytest.approx(C2, rel=1e-6) and got["c2"] == pytest.approx(C1, rel=1e-6)


def test_garbled_or_missing_input_fails():
    v_x, current = response(R1, C1, C2)
    with pytest.raises(MeasureError):
        lpf_char.solve(lpf_char.FREQS[:1], v_x[:1], current[:1])
    with pytest.raises(MeasureError):
        lpf_char.solve(lpf_char.FREQS, v_x * np.nan, current)
    with pytest.raises(MeasureError):
        lpf_char.solve(lpf_char.FREQS, v_x, -current)
