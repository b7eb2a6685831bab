# ge_vco: control path repaired for noise and temperature drift

## 1. Design

The ring's supply vring is fed by two PMOS headers in ge_vco_ctrl. Both have L = 2 um.

The fixed header (XMPF1, 0.61 mA at 25 C) mirrors a 35 uA reference at 1:17.5. Its gate is
driven through 500 kOhm of xhigh_po (XRF) and loaded by its own gate. The gate reads 9.8 pF in
saturation and, with pf's own resistance, 652 kOhm, so the corner is 25 kHz at tt (section 5;
the estimate here was 19 pF and 17 kHz). The reference is 4 uA of ib mirrored flat plus 31 uA from a Widlar device (XMW1, 256 times
the ib diode's W/L, near weak inversion, on 10 kOhm of high_po). The Widlar current rises about
25% from -40 to 125 C, so the ring current rises about 23% at a fixed vctrl. This offsets most of
the ring's own slowing with temperature at a fixed current.

The tuning header (XMT1) mirrors at 1:2 a V-to-I on vctrl (XMV1, LVT, R = 1.2 um of high_po_0p35,
gm R about 3) plus a standing 1 x ib. That standing current keeps the diode's pole at 16 MHz at
vctrl = 0.45 V (52 MHz at 1.25 V). The ring's stages are unchanged. The NMOS already have twice the
minimum length. The LVT PMOS stay at their minimum of 0.35 um because the top band at ss_hot has
only 5% of margin.

The RC holds the ring current for about 6.4 us at tt. The ring's frequency is within the band
search's resolution at most 44 to 47 us after ge_bias starts, and ge_seq waits 61.4 us before the
band search (section 5). The benches start from the operating point and do not see this settling.

## 2. Noise

The following table gives the control path's noise before and after the repair, all at tt, 810 MHz.

| figure | before | after | run |
|---|---|---|---|
| control path L(1 MHz), free-running | -76.99 dBc/Hz | -102.50 dBc/Hz | `python3 -m ge.jitter --corner tt --check-nodes` |
| current noise into vring at 1 MHz | 0.397 nA/rtHz | 0.019 nA/rtHz | same |
| jitter, control path | 40.70 ps | 2.35 ps | same |
| jitter, total (icp 22 uA) | 40.86 ps | 4.31 ps | same |
| jitter, total (icp by the model's rule) | 56.74 ps | 5.79 ps | same |
| K_vco, a straight-line fit over the band's measured curve (a chord, not the slope at the lock point) | 279.7 MHz/V | 296.7 MHz/V | same |
| that K_vco over N (N = 16.2) | 17.3 MHz/V | 18.3 MHz/V | same |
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
tt, ss_hot and fs_hot and unchanged at the cold corners. The chord of section 2 is 6% higher. The bench runs
at an 11 to 20 ps step (50 points a cycle), trap, KLU, at signoff's tolerances.

Each corner's run took 9.7 to 13.2 minutes wall and 15.2 to 19.3 CPU minutes, with two ngspice
runs at a time (tt: 10.9 minutes wall, 17.5 CPU minutes).

The after column is not what the merged design gave. CI's sign-off run of commit 5c90a40 (its osc
bench logs, the same bench and tolerances) read, for the same ring:

| corner | fmin (MHz) | fmax (MHz) | least overlap (%) | K_vco min (MHz/V) | K_vco max (MHz/V) | power point (MHz) | ge_vco power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 301.0 | 1381 | 49.16 | 145.8 | 422.9 | 939.7 | 2.42 |
| ss_hot | 241.6 | 1090 | 26.78 | 88.1 | 265.9 | 927.9 | 2.008 |
| ff_cold | 379.4 | 1670 | 60.73 | 207.9 | 559.9 | 989.8 | 2.847 |
| sf_cold | 259.1 | 1454 | 53.5 | 169.4 | 537.6 | 1024 | 0.9741 |
| fs_hot | 285.6 | 1100 | 49.81 | 109.4 | 293.4 | 971 | 2.19 |

So the top band's margin at ss_hot was 9.0 % (1090 MHz), not 5.3 %, and the least overlap there
26.8 %, not 11.8 %. The ss_hot cells of the after column, and the sentences above on the top band
and the overlap at ss_hot, are superseded by that run. Section 7 replaces this ring.

## 5. Start-up: the ring's settling and the sequencer's wait

The band search counts the ring, so it must not start before the ring runs within its counting
resolution of its settled frequency. Its finest count is the K_vco count: 2^8 reference cycles at
modulus 16, so one count is f_ref / 16 = 3.125 MHz of output. The tolerance is one such count
against the top channel, 0.31 %.

ge_bias has an enable (pd). A transient from pd's edge to the end of the settling would take
about 17 hours of one core: the osc bench's ring deck ran at about 1000 s a microsecond here. So
the settling is bounded from short runs of that deck (ge/ring_start.py). The deck has ge_bias,
ge_vco, ge_obuf and the loop's loads, at band 8 (the band search's first trial) with vctrl held at
its vpre, 0.85 V.

- filter (.op and .ac): the operating points with pd high and low give the gate's step, and the
  header's gm/Id and share of the ring current. A 0 A probe (1 A ac) into pfg gives the
  resistance that charges the gate and the filter's corner.
- gate (transient, pd low): a 0.5 uA step into pfg, less the same run without it, gives the
  gate's capacitance with the ring running. It rose 7.6 mV in 150 ns.
- start (transient): pd falls at 100 ns through its kit buffer with a 100 ps edge. The run
  reaches 1.1 us.
- settled (transient, pd low, 300 ns): the settled frequency.

While the header is off its gate has less capacitance, so the gate's deficit falls at least as
fast as exp(-t / tau). The header's current deficit is at most gm/Id times the gate's, for the
square law and the exponential alike. The ring's frequency deficit is at most the header's share
of that, since dlnf/dlnI is under 1; it reads 0.918 in the start run. So the ring is within the
tolerance from t = tau ln(share x gm/Id x dv0 / 0.31 %) after pd falls. The start run's deficit
stays under this bound in every 100 ns window.

The following table gives the figures at tt. The command was `python3 -m ge.ring_start --corner
tt`. Its filter, settled and gate runs are in build/ring_start/tt. Its start run was stopped for
time, and the figures from the start run come from the same deck (its text is identical) run
once before in build/ring_start_probe, read with the module's functions.

| figure | tt |
|---|---|
| pfg, pd high / pd low (.op) | 1.5937 / 1.1250 V: dv0 = 0.469 V |
| fixed header's gm/Id; share of the header currents | 8.72 /V; 0.724 |
| resistance charging the gate (.ac, 10 Hz) | 652 kOhm (XRF with pf's own) |
| filter corner (.ac, ring at its DC point) | 24.9 kHz: tau 6.40 us |
| gate capacitance with the ring running | 9.79 pF: tau 6.38 us |
| settled ring (band 8, 0.85 V) | 535.5 MHz |
| ring 0.1 us / 0.85 us after pd's edge | 221.7 / 229.0 MHz (deficit 58.6 / 57.2 %) |
| bound at pd's edge (share x gm/Id x dv0) | 2.96 |
| settling to 0.31 % (bound) | 43.7 us |

The measured gate is about half the 19 pF (full W L Cox) that the gate filter was sized with. The
time constant is therefore 6.4 us, not 10 us.

The following table gives the filter run at each corner (`python3 -m ge.ring_start --corner C
--filter-only`, tau from the .ac).

| corner | r (kOhm) | tau (us) | gm/Id (/V) | share | dv0 (V) | bound | settling (us) |
|---|---|---|---|---|---|---|---|
| tt | 651.7 | 6.40 | 8.72 | 0.724 | 0.469 | 2.96 | 43.9 |
| ss_hot | 749.5 | 7.36 | 7.38 | 0.732 | 0.342 | 1.85 | 47.0 |
| ff_cold | 554.0 | 5.58 | 9.81 | 0.715 | 0.501 | 3.51 | 39.2 |
| sf_cold | 651.4 | 5.74 | 10.05 | 0.705 | 0.475 | 3.37 | 40.1 |
| fs_hot | 652.4 | 6.79 | 6.95 | 0.729 | 0.183 | 0.93 | 38.7 |

ge_seq waits RING_WAIT_CYCLES = 3072 reference cycles (61.4 us at 50 MHz) in a state of its own
(RING_WAIT, code 8) before the first band search. The count runs from the clk_ref domain's reset,
which pd holds until ge_bias has started. The wait is 1.3 times the worst corner's bound. That
margin covers what the corners leave out: mismatch of the filter resistor, and the K_vco count at
vpre 0.65 V, where the filtered header carries a larger share. A restart of the sequencer with
the bias running does not wait, because the counter has ended. A stopped reference resets the
domain, so the wait runs again, which costs time only.

Accuracy: .op and .ac at ngspice's default tolerances, 40 points a decade, with the corner read
between points. The transients run at a 20 ps step (67 to 90 points a cycle at 229 to 536 MHz),
trap, KLU, default reltol. The two time constants at tt agree within 0.4 %. The filter runs took
18 to 44 CPU seconds a corner. At tt the settled and gate runs took 7.1 and 6.6 minutes wall, and
the start run 17.7 minutes wall, on a loaded machine.

The logic bench's typed plant now starts every band at 1 - min(0.586, 1.848 exp(-t / 7.36 us)) of
its curve after pd falls: the first deficit at tt, the bound of ss_hot. Its start-up case checks
that the state reads 8 after start, that the band search starts RING_WAIT to RING_WAIT + 16
cycles after pd fell with the plant's ring inside 0.31 %, and that the loop is held until then.
Lock takes 5,676 reference cycles (113.5 us) from the start write, about 80 cycles after pd
fell, on that plant (2,421 before; `python3 benches/logic.py`, 14 cases, no failure, 5.3 minutes
wall against 3.1 before).

## 6. Duty and model benches with the merged ring

The following table gives the duty bench's figures before and after the merge, per mismatch
sample (`signoff sim signoff/gilded_edge.toml duty --corner C --samples 2 -j 1`; before: CI's
sign-off run of commit aedb28e). The ring's new devices give every later device another
mismatch draw (doc/failures.md), so a sample after is not the same draw as before. Limits 47 to
53 %.

| corner, sample | duty_pct | low band (band 15) | high band (band 0) |
|---|---|---|---|
| tt 1 | 51.36 / 50.67 | 51.01 % at 420.3 MHz / 50.32 % at 420.0 MHz | 51.36 % at 1065.4 MHz / 50.67 % at 1035.5 MHz |
| tt 2 | 50.99 / 50.88 | 50.61 % at 424.8 / 50.53 % at 423.9 | 50.99 % at 1095.8 / 50.88 % at 1048.8 |
| sf_cold 1 | 51.74 / 50.35 | 50.74 % at 372.8 / 50.17 % | 51.74 % at 992.1 (0.520 V) / 50.35 % at 1005.8 (0.450 V) |
| sf_cold 2 | 51.44 / 51.28 | 50.77 % at 375.8 / 50.76 % | 51.44 % at 1006.1 (0.458 V) / 51.28 % at 1023.6 (0.450 V) |

The row holds. At tt the fastest band at 0.45 V is 30 to 47 MHz slower. At sf_cold the fastest
band no longer comes down to 1000 MHz (1006 and 1024 MHz at its bottom end, 0.45 V), and the
bench's planned vctrl (0.52 V, from the former ring) misses, which costs one more run a sample.
The bench runs at its stated accuracy (ngspice's default reltol, trap, 14 to 30 ps, within 0.05
points). Two samples took 3.4 minutes wall and 4.5 CPU minutes at tt, and 5.3 minutes wall and
6.8 CPU minutes at sf_cold, one bench run at a time (the bench runs its two bands side by side).

The following table gives the model bench at tt (`signoff sim signoff/gilded_edge.toml model
--corner tt`; before: CI's sign-off run of commit aedb28e).

| figure | before | after | limit |
|---|---|---|---|
| jitter_ps (estimate: ISF and .noise on the schematic) | 40.63 | 4.333 | at most 15 (stretch 12) |
| control path L(1 MHz), free-running | -77.02 dBc/Hz | -102.5 dBc/Hz | |
| jitter, icp by the model's rule | 56.4 ps | 5.89 ps | |
| bw_mhz, least and greatest | 0.7050 / 1.3668 | 0.6726 / 1.4637 | 0.7 to 1.4 |
| pm_deg | 55.51 | 54.86 | at least 45 |
| spur_dbc | -32.60 | -32.61 | at most -30 |
| cal_fail_flag | 1 | 1 | at least 1 |

The loop bandwidth row, met at tt before (the other four corners missed it already), is missed
at tt with the new ring, at both ends. The greatest, 1.464 MHz, is at 830 MHz (band 3, local
K_vco 338.9 MHz/V above 0.85 V, icp 1). The least, 0.673 MHz, is at 900 MHz (band 2, 303.2
MHz/V, icp 0). Each has K_vco 12 % and R1 14 % to that side. The new ring's local K_vco steps by
about 25 % within a band at 0.85 V (band 3: 272.0 to 338.9 MHz/V), while the icp rule reads one
chord a band, so with the spreads the span passes the window's 2:1. The lowest code, icp 0
(10 uA), is chosen at 33 of the 41 channels (7 before). The run took 20.1 minutes wall and
20.4 CPU minutes (15.9 and 15.9 before).
