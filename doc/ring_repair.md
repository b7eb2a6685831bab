# ge_vco: control path repaired for noise and temperature drift

## 1. Design

The ring's supply vring is fed by two PMOS headers in ge_vco_ctrl. Both have L = 2 um.

The fixed header (XMPF1, 0.61 mA at 25 C) mirrors a 35 uA reference at 1:17.5. Its gate is
driven through 500 kOhm of xhigh_po (XRF) and loaded by its own 19 pF gate, so the corner is about
17 kHz. The reference is 4 uA of ib mirrored flat plus 31 uA from a Widlar device (XMW1, 256 times
the ib diode's W/L, near weak inversion, on 10 kOhm of high_po). The Widlar current rises about
25% from -40 to 125 C, so the ring current rises about 23% at a fixed vctrl. This offsets most of
the ring's own slowing with temperature at a fixed current.

The tuning header (XMT1) mirrors at 1:2 a V-to-I on vctrl (XMV1, LVT, R = 1.2 um of high_po_0p35,
gm R about 3) plus a standing 1 x ib. That standing current keeps the diode's pole at 16 MHz at
vctrl = 0.45 V (52 MHz at 1.25 V). The ring's stages are unchanged. The NMOS already have twice the
minimum length. The LVT PMOS stay at their minimum of 0.35 um because the top band at ss_hot has
only 5% of margin.

The RC holds the ring current for about 10 us. The ring current therefore settles about 50 us after
ge_bias starts, and the band search must not start before then. The benches start from the
operating point and do not see this settling.

## 2. Noise

The following table gives the control path's noise before and after the repair, all at tt, 810 MHz.

| figure | before | after | run |
|---|---|---|---|
| control path L(1 MHz), free-running | -76.99 dBc/Hz | -102.50 dBc/Hz | `python3 -m ge.jitter --corner tt --check-nodes` |
| current noise into vring at 1 MHz | 0.397 nA/rtHz | 0.019 nA/rtHz | same |
| jitter, control path | 40.70 ps | 2.35 ps | same |
| jitter, total (icp 22 uA) | 40.86 ps | 4.31 ps | same |
| jitter, total (icp by the model's rule) | 56.74 ps | 5.79 ps | same |
| K_vco at the lock point | 279.7 MHz/V | 296.7 MHz/V | same |
| K_vco/N at the lock point (N = 16.2) | 17.3 MHz/V | 18.3 MHz/V | same |
| loop bandwidth, icp 22 uA / by the rule | 1.734 / 1.025 MHz | 1.822 / 1.080 MHz | same |

The control path now sits at the ring's own devices' level (-103.2 dBc/Hz), 10 dB under the
-92 dBc/Hz that the 15 ps budget gives it. Its largest parts at 1 MHz are the fixed header's own
flicker (25%) and the tuning mirror (25%). The estimate is made from the ISF and .noise on the
schematic. The ISF runs at reltol 1e-4 with a step of 1/100 of the cycle, and .noise runs at the
default tolerances with 5 points a decade. The run took 8.1 minutes wall and 10.9 CPU minutes
before the repair, and 7.8 minutes wall and 11.4 CPU minutes after it.

## 3. Temperature drift

The following table gives band 1 at tt and vctrl = 0.85 V. Each figure comes from one transient of
ge_vco + ge_obuf with the osc bench's loads (ge/vco_char.py, 14 ps step, trap, KLU, default
reltol), with the corner's temperature changed.

| design | -40 C | 125 C | drift |
|---|---|---|---|
| before | 1078.3 MHz | 959.1 MHz | -11.1% |
| filtered header, no Widlar | 1082.1 MHz | 898.2 MHz | -17.0% |
| this design | 1016.8 MHz | 926.5 MHz | -8.9% |

The drift is smaller but not removed. The current still has to rise by about 26% for a flat
frequency, and the Widlar share flattens above 40 C. The drift of every band from -40 to 125 C
was not measured.

## 4. Oscillator bench

The following table gives the osc bench's figures before and after the repair
(`signoff sim signoff/gilded_edge.toml osc --corner C`, schematic). The before figures are from the
sign-off run's logs.

Each cell gives the figure before / after.

| corner | fmin (MHz) | fmax (MHz) | least overlap (%) | K_vco min (MHz/V) | K_vco max (MHz/V) | power point (MHz) | ge_vco power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 307.6 / 301.2 | 1380 / 1338 | 45.12 / 41.25 | 136.9 / 123.1 | 396.4 / 367.3 | 938.2 / 995 | 2.043 / 2.25 |
| ss_hot | 234.9 / 241.7 | 1072 / 1053 | 28.99 / 11.75 | 88.05 / 72.14 | 270.1 / 218.6 | 911.5 / 1053 | 1.635 / 1.901 |
| ff_cold | 413.2 / 379.7 | 1725 / 1634 | 54.18 / 56.79 | 190.3 / 185.8 | 509 / 512.7 | 1020 / 957.5 | 1.544 / 2.727 |
| sf_cold | 243.2 / 259.3 | 1366 / 1413 | 52.47 / 49.56 | 155.8 / 158.3 | 497.1 / 489.3 | 1002 / 1022 | 1.596 / 0.9739 |
| fs_hot | 288.5 / 285.5 | 1108 / 1056 | 48.06 / 36.27 | 107.5 / 81.53 | 290.9 / 234.9 | 975.1 / 929 | 1.855 / 2.06 |

Every row (fmin at most 600 MHz, fmax at least 1000 MHz, overlap at least 5%) holds at the five
corners. The top band at ss_hot and fs_hot lost about 20 and 50 MHz (margins now 5.3% and 5.6%),
and the least overlap at ss_hot fell from 29% to 11.8% (bands 0 and 1). The hot fixed current lifts
vring, so the tuning header nears the edge of saturation at 1.71 V. The spread of K_vco is 7 to 24% lower at
tt, ss_hot and fs_hot and unchanged at the cold corners. At the lock point it is 6% higher (section 2). The bench runs
at an 11 to 20 ps step (50 points a cycle), trap, KLU, at signoff's tolerances.

Each corner's run took 9.7 to 13.2 minutes wall and 15.2 to 19.3 CPU minutes, with two ngspice
runs at a time (tt: 10.9 minutes wall, 17.5 CPU minutes).
