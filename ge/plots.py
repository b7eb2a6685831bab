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


# ----------------------------------------------------------------------------
# tuning curves
# ----------------------------------------------------------------------------
TUNE_V = (0.45, 0.85, 1.25)
CHANNELS_MHZ = (600.0, 1000.0)


def tuning_curves(corner, folder=None, bands=range(16), volts=TUNE_V):
    """{band: (vctrl array, frequency array)} of every band, from one band chain a vctrl.

    The chains are the model bench's (vco_char.chain: ge_bias, ge_vco, ge_obuf and
    clk_out's loads of the loop; one transient at a fixed vctrl steps the band
    bits), two ngspice runs at once, each at 50 steps a cycle of its fastest band.
    """
    from concurrent.futures import ThreadPoolExecutor

    from ge import spice, vco_char
    cor = corner if isinstance(corner, spice.Corner) else spice.Corner(folder=folder,
                                                                        corner=corner)
    bands = [int(b) for b in bands]
    run_folder = cor.folder / "tuning"

    def one(vctrl):
        rows = vco_char.chain(cor, bands, vctrl, run_folder, vco_char.step_hint(bands[0]))
        return {row["band"]: row["freq"] for row in rows}
    with ThreadPoolExecutor(2) as pool:
        at = dict(zip(volts, pool.map(one, volts)))
    return {b: (np.array(volts, float), np.array([at[v][b] for v in volts])) for b in bands}


def tuning_plot(curves, path, title, note=""):
    """Output frequency against vctrl of each band, the channels' range shaded."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(5.6, 4.0), dpi=90)
    ax.axhspan(*CHANNELS_MHZ, color="0.9", zorder=0)
    for band in sorted(curves):
        volts, freqs = curves[band]
        ax.plot(volts, np.asarray(freqs) / 1e6, ".-", lw=1, ms=4, label=str(band))
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("clk_out (MHz)")
    ax.set_title(title, fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=5, ncol=2, loc="center left", bbox_to_anchor=(1.0, 0.5))
    fig.tight_layout()
    fig.savefig(path, metadata={"Comment": note} if note else None)
    plt.close(fig)
    return path


def main(argv=None):
    import argparse
    import sys
    parser = argparse.ArgumentParser(description="datasheet plots from their runs")
    sub = parser.add_subparsers(dest="plot", required=True)
    tune = sub.add_parser("tuning", help="tuning curves of every band (band chains)")
    tune.add_argument("--corner", default="tt")
    tune.add_argument("--out", required=True, help="PNG to write")
    args = parser.parse_args(argv)
    curves = tuning_curves(args.corner)
    for band, (volts, freqs) in sorted(curves.items()):
        print(f"band {band:2d}: " + " ".join(f"{v:.2f} V {f / 1e6:7.1f}"
                                             for v, f in zip(volts, freqs)) + " MHz")
    note = (f"ge/plots.py tuning at {args.corner}: schematic, band chains of vco_char "
            "(default reltol, trap, 50 steps a cycle of each chain's fastest band)")
    tuning_plot(curves, args.out, f"ge_vco + ge_obuf, bands 0 (top) to 15, {args.corner}: "
                "three-point curves from band chains", note)
    print(f"wrote {args.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
