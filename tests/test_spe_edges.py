# ============================================================================
# test_spe_edges.py: known answers for the offset at the PFD's inputs and the both-on time
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ge.measure import MeasureError  # noqa: E402
from ge.spe_measure import both_on_time, edge_offsets  # noqa: E402

VDD = 1.8
T = np.linspace(0, 12e-9, 24001)    # 0.5 ps steps


def pulse(rise_mid, width, edge=60e-12, t=T):
    """0 -> VDD -> 0 with linear edges of `edge`; crosses VDD/2 at rise_mid and
    rise_mid + width."""
    a = rise_mid - edge / 2
    return np.interp(t, [0, a, a + edge, a + width, a + width + edge, 1],
                     [0, 0, VDD, VDD, 0, 0])


def test_edge_offsets_known_answers_both_signs():
    ref = pulse(3e-9, 5e-9) + 0 * T
    div = pulse(3.04e-9, 5e-9)
    ref2 = pulse(8.5e-9, 2e-9)
    div2 = pulse(8.5e-9 - 25e-12, 2e-9)
    wins = [(2.5e-9, 4.5e-9), (8e-9, 10e-9)]
    got = edge_offsets(T, np.maximum(ref, ref2), np.maximum(div, div2), VDD / 2, wins)
    assert got == pytest.approx([40e-12, -25e-12], abs=0.05e-12)


def test_edge_offsets_read_rising_edges_only():
    # a falling div edge inside the window must not be taken for its rise
    ref = pulse(3e-9, 3e-9)
    div = np.maximum(pulse(1e-9, 1.92e-9), pulse(3.01e-9, 3e-9))   # falls at 2.92 ns, inside the window
    got = edge_offsets(T, ref, div, VDD / 2, [(2.9e-9, 4e-9)])
    assert got == pytest.approx([10e-12], abs=0.05e-12)


def test_edge_offsets_fail_without_an_edge_or_outside():
    ref = pulse(3e-9, 1e-9)
    with pytest.raises(MeasureError):
        edge_offsets(T, ref, np.zeros_like(T), VDD / 2, [(2.5e-9, 4e-9)])
    with pytest.raises(MeasureError):
        edge_offsets(T, ref, ref, VDD / 2, [(2.5e-9, 20e-9)])
    with pytest.raises(MeasureError):
        edge_offsets(T, ref, ref, VDD / 2, [])


@pytest.mark.parametrize("lead", [40e-12, -40e-12, 0.0])
def test_both_on_is_the_later_pulses_overlap(lead):
    # up rises at 3 ns, dn `lead` later; both cleared together 200 ps after the later one
    later = 3e-9 + max(lead, 0.0)
    up = pulse(3e-9, later + 200e-12 - 3e-9)
    dn = pulse(3e-9 + lead, later + 200e-12 - 3e-9 - lead)
    assert both_on_time(T, up, dn, VDD / 2, 2.5e-9, 5e-9) == pytest.approx(200e-12, abs=0.05e-12)


def test_both_on_ends_at_the_first_fall():
    up = pulse(3e-9, 300e-12)
    dn = pulse(3.05e-9, 170e-12)          # falls 80 ps before up
    assert both_on_time(T, up, dn, VDD / 2, 2.5e-9, 5e-9) == pytest.approx(170e-12, abs=0.05e-12)
    # swapped names give the same overlap
    assert both_on_time(T, dn, up, VDD / 2, 2.5e-9, 5e-9) == pytest.approx(170e-12, abs=0.05e-12)


def test_both_on_fails_when_one_pulse_is_missing():
    up = pulse(3e-9, 300e-12)
    with pytest.raises(MeasureError):
        both_on_time(T, up, np.zeros_like(T), VDD / 2, 2.5e-9, 5e-9)
