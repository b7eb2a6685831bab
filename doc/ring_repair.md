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

## 7. Band hold over temperature and margin for layout

Review C1 found channels lost when the chip heats or cools after the band search, and review C2
found no room for layout at ss_hot. This section redesigns the ring for both. Every figure is
from the schematic. The osc bench runs band chains at trap, KLU, ngspice's default reltol
(signoff's options) and 50 steps a cycle (9 to 29 ps); each frequency reads -0.25 to +0.1 % of a
settled, finely stepped run (section 4 and the bench's docstring).

### 7.1 The measurement: project row band_hold

`band_hold` (osc.channels_lost, at most 0, at tt and ss_hot) counts the channels from 600 to 1000
MHz in 5 MHz steps that a band picked at one end of the temperature range does not hold at the
other (ge/osc_measure.py, called by benches/osc.py). At each corner the bench writes its own decks
at -40 and 125 C (the corner's header with its .temp changed: the same process, supply and
models). It picks the band as rtl/ge_band.sv does: successive approximation on the count at vpre
0.85 V, then the nearer of that band and the next. Each of its six count windows may read the
whole count below or above 4 f / f_ref (one count is 12.5 MHz), and every band that some reading
leads to is judged. A channel is held when it lies inside the band's span over vctrl 0.45 to 1.25
V at both temperatures. A channel lost in either order counts once. The runs are band chains at
0.85 V over every band, then at 0.45 and 1.25 V over the bands that some channel picks. The
corner's own temperature reuses the bench's ends. The tests are in tests/test_osc_measure.py.

The measurement was checked on the ring before this repair at tt. This was a development run of
ge.osc_measure's measure and hold, on the corner's netlist with the former ge_vco, and is not a
committed command (235 CPU-seconds). It lost 10 channels: 860 to 870
MHz on band 3 and 960 to 990 MHz on band 2, both picked cold. At 125 C band 2 tops out at 955.1
MHz at 1.25 V. Review C1 gave 957 to 987 MHz on band 2 and 859 to 867 MHz on band 3 in 1 MHz steps,
and 955.5 MHz for band 2's top.

### 7.2 Design

| part | before | after | why |
|---|---|---|---|
| ring NMOS (main, latch) | 5 / 0.3, 2 / 0.3 | 7.5 / 0.18, 2.25 / 0.18 | 1.7 times the drive for each um of gate; the same gate area for flicker |
| ring PMOS LVT (main, latch) | 10 / 0.35, 4 / 0.35 | 15 / 0.35, 4.5 / 0.35 | twice the NMOS width |
| latch share | 0.4 | 0.3 | 0.4 cost 8 % of band 0's speed at ss_hot |
| wire estimate, each ring node | 5 fF | 20 fF, plus 4 x 1 fF of bank branches | review C2: 15 to 20 fF |
| wire estimates, switch nodes and vring | none | 2 fF each switch node, 20 fF on vring | the MIM's bottom plate is not in the kit's model |
| bank unit | 12 fF | 15.5 fF | the least unit that keeps fout_low at ff_cold |
| fixed header XMPF1 | 1120 / 2 (1:17.5) | 2112 / 2 (1:33) | the ring's current for the wider stages |
| gate filter XRF | l = 88 | l = 47 | the header's gate is 1.89 times larger; the same tau |
| tuning mirror XMT1, V-to-I XRV | 320 / 2 (1:2), l = 1.2 | 576 / 2 (1:3.6), l = 1.5 | the tuning current 1.8 times; K_vco chords of 272 and 289 MHz/V on bands 7 and 6 around 810 MHz at tt (296.7 before, section 2) |
| reference (flat part, Widlar) | 0.42 ib, 128 x | unchanged | a larger Widlar share, with a smaller tuning range, lost 5 channels at ss_hot (doc/failures.md) |

The fixed header's current rises 27 % from -40 to 125 C (1.02 to 1.29 mA with vring held at 1.4 V
at tt, DC runs of ge_vco_ctrl). The tuning current at 0.85 V moves by 1 % (302 to 305 uA at the
header). So the drift still changes with vctrl: at tt, band 4 moves +3.5, -1.3 and -7.5 % at
0.45, 0.85 and 1.25 V from -40 to 125 C. A tuning current with the fixed part's slope was tried
with xhigh_po in the V-to-I. The simulator leaves out that resistor's temperature coefficient
(doc/failures.md), so the tuning current stays flat. The bank's finer steps and the search's
vctrl carry the drift instead.

The drift at 0.85 V also depends on the band. At tt it runs from -6.9 % (band 0) to +3.6 % (band
15), and at ss_hot from -3.1 % to +8.9 %.

### 7.3 Oscillator bench at the five corners

Command: `signoff sim signoff/gilded_edge.toml osc --corner C`, with the bench's first step at 9
ps (the final code). The runs are without mismatch. The power column is at the power point.

| corner | fmin (MHz) | fmax (MHz) | least overlap (%) | K_vco min / max (MHz/V) | power point (MHz) | ge_vco / ge_obuf (mW) | channels_lost |
|---|---|---|---|---|---|---|---|
| tt | 422.4 | 1633 | 58.38 | 179.8 / 460.7 | 1004 | 2.242 / 1.454 | 0 |
| ss_hot | 346.0 | 1328 | 40.77 | 112.5 / 297.8 | 958.1 | 2.049 / 1.274 | 0 |
| ff_cold | 527.8 | 1951 | 68.51 | 253.6 / 603.7 | 994.3 | 2.505 / 1.660 | |
| sf_cold | 359.2 | 1648 | 62.65 | 205.5 / 569.6 | 965.1 | 3.315 / 1.110 | |
| fs_hot | 405.9 | 1355 | 57.96 | 137.4 / 329.8 | 987.2 | 2.197 / 1.420 | |

fout_high at ss_hot is 1328 MHz: 33 % over 1000 MHz and 6.2 % over the 1250 MHz asked for layout,
with the wire estimates in place. fout_low at ff_cold is 527.8 MHz, 12 % under 600 MHz. The least
overlap is 40.8 % (ss_hot). ge_vco takes 2.0 to 3.3 mW against the plan's 8 mW.

The bank's steps at 0.85 V run from 4.3 % (band 14 to 15) to 16.3 % (band 0 to 1, ss_hot at -40
C). Between the bands that the channels use (bands 3 to 11 at tt, 2 to 8 at ss_hot) they are 5.3
to 12.5 %. With a binary bank the capacitance is linear in the code, so the steps in frequency
cannot be even. Their ratio over the code is the bank's range, 2.9 to 1 at tt.

The runs took these times, each with two ngspice runs at a time and other runs sharing the
machine. At tt: 3.1 minutes wall and 5.6 CPU minutes (signoff's process included), of which the
band hold took 123 s wall and 230 s CPU of ngspice. At ss_hot: 2.4 and 4.3 (band hold 81 s wall,
156 s CPU). At ff_cold: 1.3 and 2.0; at sf_cold 1.0 and 1.6; at fs_hot 1.2 and 1.9. An earlier
run of the same ring with an 11 ps first step gave the same figures within 0.2 % (ff_cold's top
group then ran twice).

### 7.4 The band hold and the search's vctrl

The following table gives the band hold at tt and ss_hot (the osc runs above; the bench prints the
least room).

| figure | tt | ss_hot |
|---|---|---|
| channels lost | 0 | 0 |
| least room, as a share of the channel | 3.67 % (985 MHz, band 4, picked at -40 C, held at 125 C) | 2.18 % (600 MHz, band 6, picked at -40 C, held at 125 C) |
| bands the channels pick | 3 to 11 | 2 to 8 |

ge_band counts at vpre 0.85 V, and ge_bias offers 0.65, 0.85 and 1.05 V. The same measurement was
run on this ring with the search at another vpre. These were development runs of ge.osc_measure
with its VPRE changed, one worker each. At 0.65 V, tt lost 19 channels (600 to 895 MHz, least room -3.0 %; 249 CPU-seconds). At
1.05 V, ss_hot lost 14 (605 to 990 MHz, least room -3.7 %; 237 CPU-seconds). So rtl/ge_band.sv
keeps 0.85 V, and its comment gives these figures. The logic bench needs no change: `python3
benches/logic.py` ran 14 cases with 0 failures and 0 unknown outputs (2.0 minutes wall).

### 7.5 Start-up

The header's gate filter was resized for the same time constant
(`python3 -m ge.ring_start --corner C --filter-only`, about 13 CPU-seconds a corner):

| corner | r (kOhm) | tau (us) | gm/Id (/V) | share | dv0 (V) | bound | settling (us) |
|---|---|---|---|---|---|---|---|
| tt | 349.5 | 6.51 | 8.49 | 0.751 | 0.469 | 2.99 | 44.7 |
| ss_hot | 401.9 | 7.52 | 7.11 | 0.758 | 0.342 | 1.84 | 48.0 |
| ff_cold | 297.1 | 5.66 | 9.76 | 0.742 | 0.501 | 3.63 | 39.9 |
| sf_cold | 349.1 | 5.90 | 9.68 | 0.732 | 0.475 | 3.37 | 41.2 |
| fs_hot | 350.2 | 6.91 | 6.80 | 0.756 | 0.183 | 0.94 | 39.4 |

ge_seq's wait, 61.4 us, is 1.28 times the worst bound (ss_hot, 48.0 us; 47.0 before). The start
run of section 5 was not repeated.

### 7.6 The benches that use the ring

The following runs check the blocks that use the ring. Each gives its command, figures and times.

- The duty bench at tt, five mismatch samples (`signoff sim signoff/gilded_edge.toml duty --corner
  tt`): duty_pct was 50.82 to 51.51 %, against 47 to 53 %. The low band was 50.41 to 51.13 %,
  with band 15 at 1.25 V at 565.9 to 576.1 MHz. The high band was 50.82 to 51.51 %, with band 0 at
  0.45 V at 1255.7 to 1291.3 MHz; it starts above 1000 MHz, so its run sits at 0.45 V.
  benches/duty.py's new plans held at every sample, with no extra run. The run took 2.3 minutes
  wall and 9.2 CPU minutes, with the samples side by side. The bench's step (50 a cycle, 12 to 30
  ps) and tolerance (default reltol) are unchanged.
- The loop bench's characterisation at 990 MHz (`python3 benches/loop.py --run characterise
  --corner C --channel 990`):
  - tt: band 4, lock vctrl 0.9538 V. The K_vco count read 46, 359.4 MHz/V (chord 356.2), so icp
    code 1 (12 uA). ge_vco's input was 0.318 pF. The run took 1.6 minutes wall and 3.4 CPU
    minutes.
  - ss_hot: band 2, 0.9596 V. The K_vco count read 35, 273.4 MHz/V (chord 277.7), so icp code 2
    (15 uA). The input was 0.319 pF. The run took 1.5 minutes wall and 3.1 CPU minutes.
- Jitter at 810 MHz, tt (`python3 -m ge.jitter --corner tt`). This is an estimate from the ISF
  (reltol 1e-4, 1/100 of a cycle) and .noise (default tolerances, 5 points a decade) on the
  schematic. It gave 5.29 ps rms from 10 kHz to 25 MHz (5.99 in the sign-off run of 5c90a40).
  Of that, the ring was 2.43 ps, the control path 3.53 and the pump 2.42. The other figures were
  icp 12 uA (code 1), K_vco 274.8 MHz/V (the slope of the segment at 0.8342 V, band 6), f_c 0.976
  MHz and a margin of 56.6 deg. L(1 MHz), free-running, was -105.0 dBc/Hz for the ring and -102.8
  for the control path. The run took 1.8 minutes wall and 2.8 CPU minutes. With
  tests/faults/vco_gate_filter.patch applied, the same command gave 31.4 ps (control path -82.1
  dBc/Hz), so the jitter row still catches that slip.
- Logic bench: section 7.4.
- The model bench at tt and at ss_hot (`signoff sim signoff/gilded_edge.toml model --corner C`),
  on this ring's measured curves:
  - tt: bw_mhz was 0.6825 to 1.314, against 0.7 to 1.4; it was 0.702 to 1.331 in the sign-off
    run of 5c90a40. The low end is 650 MHz, where the icp rule reads code 0 (10 uA) on band 9 (K_vco
    228.3 MHz/V); every other channel reads code 1 (12 uA), with f_c 0.76 to 1.31 MHz. The other
    figures were pm_deg 52.8, spur_dbc -38.8, lock_error_ps 32.6 (29.7 before), cal_fail_flag 1
    and jitter_ps 5.31. The run took 5.8 minutes wall and 8.3 CPU minutes.
  - ss_hot: bw_mhz was 0.7147 to 1.352 (0.725 to 1.418 before, missed), pm_deg 51.1, spur_dbc
    -30.5 (-29.8 before), lock_error_ps 59.7 and cal_fail_flag 1. The run took 4.0 minutes wall
    and 5.8 CPU minutes.

### 7.7 Duty at sf_cold: the fastest band no longer comes down to 1000 MHz

The duty bench at sf_cold, five mismatch samples (`signoff sim signoff/gilded_edge.toml duty
--corner sf_cold -j 1`), missed the row at sample 5: duty_pct was 45.80 to 51.87 %, against 47 to
53 %. The low band was 50.50 to 51.49 %. The high band (band 0) ran at its floor, 0.45 V, at
1170.2 to 1217.6 MHz. Its duty was 48.94, 51.37, 51.16, 51.87 and 45.80 %. The trim ended at 0.157
V in sample 1 and at 0.101 V in sample 5, at the bottom of its range. The former ring's band 0 came
down to 1006 to 1024 MHz there, and its worst sample read 47.84 % (duty_sf_cold_trim). The run
took 7.8 minutes wall and 9.8 CPU minutes, one sample at a time. The stale plans (0.520 V) cost
one run more a sample.

Sample 5 was also run on band 2 at 1032.4 MHz (0.724 V). This was a development run of the
bench's band_duty with that sample's header, and it gave 47.47 %, with the trim at its rail (0.130
V). The same run on band 0 repeated the bench's 45.80 %. So the duty loop's trim cannot correct
this sample's offset even at 1000 MHz, and at band 0's floor the offset is larger.
With the latch at 0.4 of the main inverter, band 0 ran at 1105.9 MHz and the same sample read
47.05 % (trim 0.122 V). With the main PMOS at 12 um it read 45.76 % at 1182.7 MHz. Both were
development runs on variant netlists. The 0.4 latch costs 8 % of band 0's speed at ss_hot, below
1250 MHz.

Band 0 at ss_hot must stay above 1250 MHz at 1.25 V for layout (review C2). That puts its floor
at 0.45 V at sf_cold near 1190 MHz, unless the band's tuning range grows by about 40 %, and K_vco
with it. The bench runs band 0 at the frequency nearest 1000 MHz, which is now 1090 to 1470 MHz
over the corners. That is above every channel, which bands 2 to 11 serve. The row stays missed
until ge_obuf's trim reaches this offset, or until the bench judges the fastest band that a
channel uses.

### 7.8 Not done

- The tuning current has no temperature slope of its own (7.2).
- The tuning path's pole was not measured (ip/ge_vco.spice gives an estimate).
- The wire estimates are estimates. No layout or extraction exists yet.
- The model bench ran at tt and ss_hot only (7.6), not at ff_cold, sf_cold or fs_hot.
- On the ring's own branch the duty bench ran at tt and sf_cold only (7.7); with its cases moved to
  the ends of the range it ran at all five corners (7.9). The spe and dcm benches were not run on
  the ring's branch (CI's sign-off run covers them on the merged design, doc/runs.md section 4).
- The tuning plot (doc/plots/tuning_tt.png) was not redrawn.

### 7.9 The duty bench at the ends of the range

The duty bench now runs its two cases at the ends of the duty_cycle row's range, each on the
extreme band that reaches it inside vctrl 0.45 to 1.25 V: 1000 MHz on the fastest band that
reaches 1000 MHz (the lowest ring supply there, so the slowest edges), and 600 MHz on the slowest
band that reaches 600 MHz. A run counts only within 1 % of its target. A band end beyond the
target no longer counts (7.7: band 0 at about 1190 MHz). The plan of each corner comes from the
osc bench's band ends without mismatch (`python3 benches/osc.py --corner C`) and from two
single-vctrl runs a band (vco_char.point, without mismatch). Where a sample's band does not reach
the target, the bench tunes the neighbouring band toward it. benches/duty.py gives the plan and
the band ends.

| corner | 1000 MHz band | 600 MHz band | duty_pct, five samples (%) | worst sample |
|---|---|---|---|---|
| tt | 3 | 13 | 50.65 to 51.34 | 4: 51.34 on band 3 at 999.8 MHz |
| ss_hot | 1 | 9 | 50.50 to 51.42 | 4: 51.42 on band 1 at 1000.0 MHz |
| ff_cold | 4 (sample 4: 5) | 15 | 50.69 to 51.31 | 4: 51.31 on band 5 at 998.6 MHz |
| sf_cold | 2 | 12 | 47.96 to 51.69 | 5: 47.96 on band 2 at 1000.1 MHz, trim 0.140 V |
| fs_hot | 1 | 11 | 50.36 to 51.16 | 4: 51.16 on band 1 at 1002.2 MHz (0.45 V) |

Command: `signoff sim signoff/gilded_edge.toml duty --corner C -j 1`, five mismatch samples, one
sample at a time with the two cases side by side (two ngspice runs). Settings were default reltol,
trap, KLU, and steps of 19 ps (1000 MHz) and 30 ps (600 MHz). Every run kept was within 1 % of its
target (997.2 to 1009.0 MHz, 596.5 to 604.4 MHz). 14 of the 50 cases took a second run. At ff_cold
sample 4, band 4's floor was 1019.5 MHz, so the run went to band 5 (949.3 to 1289.0 MHz there). The
row is met at every corner. Its least margin is sf_cold sample 5, 0.96 points above 47 %, with
ge_obuf's trim at 0.140 V near the bottom of its range. Times, in wall and CPU minutes, were 3.3 and
5.8 at tt, 2.7 and 4.4 at ss_hot, 5.1 and 7.7 at ff_cold, 4.2 and 6.4 at sf_cold, and 2.4 and 4.6 at
fs_hot. These figures are from the schematic. The steps were checked on the former cases only (the
bench's docstring).
