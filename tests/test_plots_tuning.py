# ============================================================================
# test_plots_tuning.py: the tuning plot from band chains
# ============================================================================
import numpy as np

from ge import plots, vco_char


def test_tuning_curves_from_chains(monkeypatch, tmp_path):
    calls = []

    def chain(cor, bands, vctrl, folder, step):
        calls.append((tuple(bands), vctrl))
        return [{"band": b, "freq": (1.2e9 - 50e6 * b) * (1 + 0.4 * (vctrl - 0.85))}
                for b in bands]

    class Corner:
        folder = tmp_path
    monkeypatch.setattr(vco_char, "chain", chain)
    from ge import spice
    monkeypatch.setattr(spice, "Corner", Corner)
    curves = plots.tuning_curves(Corner(), bands=range(4))
    assert sorted(calls) == [((0, 1, 2, 3), v) for v in plots.TUNE_V]
    volts, freqs = curves[2]
    assert list(volts) == list(plots.TUNE_V)
    assert freqs[1] == 1.1e9 and np.all(np.diff(freqs) > 0)
    path = plots.tuning_plot(curves, tmp_path / "t.png", "test")
    assert path.stat().st_size > 1000
