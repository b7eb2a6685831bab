# ============================================================================
# plots.py: small PNG plots for the datasheet
# ============================================================================
import numpy as np

from ge import measure


def lock_plot(wave, vdd, path, title):
    """vctrl and the PFD time error of each reference cycle over a loop run."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    t = wave["time"]
    ref = measure.crossings(t, wave["v(xpll.ref_dtc)"], vdd / 2, "rise")
    div = measure.crossings(t, wave["v(xpll.div)"], vdd / 2, "rise")
    ref = ref[ref > div[0] - 5e-9]
    errors = measure.pair_edges(ref, div)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    top.plot(t * 1e6, wave["v(xpll.vctrl)"], lw=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(title, fontsize=10)
    top.grid(alpha=0.3)
    bottom.plot(ref * 1e6, errors * 1e12, ".", ms=2)
    bottom.set_ylabel("div - ref at PFD (ps)")
    bottom.set_xlabel("time (us)")
    # 600 ps, or wider where a frequency step's excursion passes it
    span = max(600.0, 1.1 * float(np.max(np.abs(errors))) * 1e12)
    bottom.set_ylim(-span, span)
    bottom.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return np.max(np.abs(errors[-32:]))
