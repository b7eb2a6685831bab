# ============================================================================
# test_vctrl_load.py: ge_vco's input capacitance reading
# ============================================================================
import numpy as np
import pytest

from ge import spice, vctrl_load
from ge.measure import MeasureError

C_IN = 0.35e-12
G_IN = 2e-6          # a gate's small conductance beside it


def pin(c=C_IN, g=G_IN, freqs=None):
    """v(vctrl) and the current of a parallel G, C behind 1 kOhm, 1 V AC at the source."""
    freqs = vctrl_load.sweep_freqs() if freqs is None else np.asarray(freqs)
    y = g + 2j * np.pi * freqs * c
    current = 1 / (1e3 + 1 / y)
    return freqs, current / y, current


def test_sweep_covers_the_loop_frequencies():
    freqs = vctrl_load.sweep_freqs()
    assert freqs[0] == pytest.approx(1e5) and freqs[-1] == pytest.approx(1e7)
    assert freqs.size == 11 and np.any(np.isclose(freqs, vctrl_load.LOOP_FREQ))


def test_known_capacitor():
    got = vctrl_load.reading(*pin())
    assert got["c"] == pytest.approx(C_IN, rel=1e-9)
    assert got["spread"] < 1e-9


def test_double_capacitor_and_swapped_sign_are_seen():
    assert vctrl_load.reading(*pin(2 * C_IN))["c"] == pytest.approx(2 * C_IN, rel=1e-9)
    freqs, v_in, current = pin()
    # the source's own current (into its + node) read as the pin's: not capacitive
    with pytest.raises(MeasureError):
        vctrl_load.reading(freqs, v_in, -current)
    # radians for hertz: a factor 2 pi, caught by the value
    wrong = vctrl_load.capacitance(2 * np.pi * freqs, v_in, current)
    assert np.all(wrong < 0.2 * C_IN)


def test_an_input_that_is_not_flat_fails():
    freqs = vctrl_load.sweep_freqs()
    # C behind a resistance with its corner at 20 MHz: C falls 20% by 10 MHz
    s = 2j * np.pi * freqs
    y = s * C_IN / (1 + s * C_IN / (2 * np.pi * 20e6 * C_IN))
    with pytest.raises(MeasureError):
        vctrl_load.reading(freqs, np.ones_like(y), y)
    # the same corner at 1 GHz passes
    y = s * C_IN / (1 + s / (2 * np.pi * 1e9))
    assert vctrl_load.reading(freqs, np.ones_like(y), y)["c"] == pytest.approx(C_IN, rel=1e-3)


def test_garbled_or_short_input_fails():
    freqs, v_in, current = pin()
    with pytest.raises(MeasureError):
        vctrl_load.reading(freqs, v_in * np.nan, current)
    with pytest.raises(MeasureError):
        vctrl_load.reading(freqs[:3], v_in[:3], current[:3])   # 1 MHz outside 100 to 251 kHz
    with pytest.raises(MeasureError):
        vctrl_load.parse({"npts": 11.0})
    with pytest.raises(MeasureError):
        vctrl_load.parse({"npts": 5.0})


def test_kit_capacitor_deck(tmp_path):
    """A 20 x 20 um kit MIM capacitor on vctrl reads its model's value at tt."""
    cor = spice.Corner(folder=tmp_path, corner="tt")
    body = ["VCT vcs 0 DC 0.85 AC 1",
            "RCT vcs vctrl 1k",
            "XC vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20"]
    text = spice.deck("kit capacitor", cor, "\n".join(body + vctrl_load.ac_lines()),
                      solver="klu")
    got = vctrl_load.reading(*vctrl_load.parse(spice.run(text, tmp_path, "cap")))
    # the kit at tt: 2 fF/um2 on (w + 0.15 um) x (l + 0.15 um)
    assert got["c"] == pytest.approx(2e-15 * 20.15 ** 2, rel=1e-3)


def test_kit_capacitor_at_several_vctrl(tmp_path):
    """The altered runs: a MIM capacitor reads the same at each DC vctrl, a kit
    resistor beside it (a real part) leaves C alone."""
    cor = spice.Corner(folder=tmp_path, corner="tt")
    body = ["VCT vcs 0 DC 0.45 AC 1",
            "RCT vcs vctrl 1k",
            "XC vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
            "XR vctrl 0 0 sky130_fd_pr__res_high_po_0p35 l=20"]
    volts = [0.45, 0.85, 1.25]
    text = spice.deck("kit capacitor", cor, "\n".join(body + vctrl_load.ac_lines(volts)),
                      solver="klu")
    got = spice.run(text, tmp_path, "caps")
    for j, _ in enumerate(volts):
        one = vctrl_load.reading(*vctrl_load.parse(got, tag=f"_{j}"))
        assert one["c"] == pytest.approx(2e-15 * 10.15 ** 2, rel=1e-3)
    with pytest.raises(MeasureError):
        vctrl_load.parse(got, tag="_3")


def test_an_operating_point_from_a_transient_fails():
    vctrl_load.check_operating_point("Note: Starting true gmin stepping\nnpts_0 = 11")
    with pytest.raises(MeasureError):
        vctrl_load.check_operating_point("Warning: source stepping failed\n"
                                         "Note: Transient op started\n")
