# The pump current and the bandwidth rule (loop_bandwidth, review C3)

The row: loop_bandwidth 0.7 to 1.4 MHz over 600 to 1000 MHz, with the pump current set per
channel, at every corner; phase_margin >= 45 deg. The model bench judges both on the measured
Plant of each corner: channels 600 to 1000 MHz in 10 MHz steps, the icp rule on the K_vco that
the band search counts, K_vco 12 % either way (drift after the search), R1 +-14 % and C1, C2
+-11.5 % about the nominal res/cap, ge_vco's input capacitance in C2. Every figure below is
model (the sampled loop's gain on the Plant), from the run named beside it.

## 1. What set the spread

CI's sign-off run of commit f2f83c4 read 0.702 to 1.331 MHz at tt, 0.725 to 1.418 at ss_hot
(missed), 0.744 to 1.339 at ff_cold, 0.827 to 1.397 at sf_cold, 0.703 to 1.401 at fs_hot (out
by 0.0006). The loop's crossing goes as I_cp R1 K_vco / (2 pi N) (C1 / (C1 + C2) aside). The
rule knew N and the counted K_vco, but:

- the model's pump ran at a fixed 10 to 40 uA table while R1 spread +-14 % (res corners) on
  top of K_vco's 12 % drift: 1.69:1 before any quantisation;
- the icp steps were 1.25:1 (2.11:1 with the above, against the row's 2:1);
- the rule's targets at tt lay at 9.6 to 10.6 uA (review C3), on the table's 10 uA floor.

## 2. Analysis of the candidate repairs

A study script (not committed; it reads the tuning curves, R1, C1, C2 and ge_vco's input of
each corner from the model bench's logs of CI's sign-off run of f2f83c4, five corners, and
runs model/analysis.py's bandwidth scan with the candidate rule) reproduces that run's
figures to 0.001 MHz with today's rule, then gives, over the five corners together (the V/R
rows but the first take ib_cp x R1 as ge_bias's core C reads it at each corner in section 3):

| candidate | least to greatest f_c (MHz) | ratio |
|---|---|---|
| today: 10 to 40 uA at 1.25:1, pump fixed, counts at 0.65 and 1.05 V | 0.702 to 1.417 | 2.02:1 |
| pump fixed, 16 codes at 1.09:1 from 7 uA (a 4-bit word), rule constant x 1.0 | 0.687 to 1.357 | 1.97:1 |
| pump as 1/R1 and VDD (V/R of R1's type, ideal scaling), today's table | 0.726 to 1.336 | 1.84:1 |
| pump as V/R, 10 to 27 units at 1.08 to 1.20:1, constant 226 (chosen) | 0.776 to 1.283 | 1.65:1 |
| pump as V/R, 10 to 25 units at 1.09 to 1.18:1 | 0.769 to 1.283 | 1.67:1 |
| pump as V/R, 16 codes at 1.05:1 (a 4-bit word), constant 226 | 0.801 to 1.283 | 1.60:1 |

A finer step alone (a 4-bit word with the pump fixed) still spans 1.97:1: R1's spread and
K_vco's drift take 1.69:1 of the 2:1 before the step. A pump current that goes as 1/R of
R1's resistor type takes R1's spread out of I_cp R1; what is left is K_vco's drift (1.27:1),
the C spread and ge_vco's input in C2, and the step. With the pump as V/R, steps of 1.2 or
less from 3 bits give 1.65:1, and a 4-bit word at 1.05:1 would give 1.60:1, not worth the
word's width: the repair is the V/R pump current with the 3-bit table moved and made finer.

Why the V/R current cancels VDD as well: the logic counts K_vco between the vpre taps of
psel 0 and 2, which are 13/36 and 21/36 of VDD, but scales the count as if they were 0.4 V
apart; the counted K_vco then goes as VDD (at 1.71 V it reads 5 % low), and the rule's code
as 1/VDD. A pump current V(13/36 VDD) / R goes as VDD: the two cancel. model/analysis.py's
kvco_search now counts between the Plant's own taps (measured in the same .op run as ib_cp).

The chord's bias: K_vco at the lock point is 8 to 23 % above the count's chord on the ring's
curves seen in the review (finer points than the model's). The model bench's tuning curves
have three points (0.45, 0.85, 1.25 V), and the chord between 0.65 and 1.05 V is the mean of
the two segments, so on the model's curves the local K sits within about +-4 % of the chord;
the constant was not moved for a bias the model cannot show. K from the count segment that
holds the channel needs ge_band (the logic) to count at the third tap (psel 1, 17/36 VDD) as
well and ge_icp to take the segment on the lock's side; that is not built.

## 3. ge_bias: the pump's bias (core C)

ib_cp = V(t065) / Rx: a pfet-input amplifier (lvt pair, 10 uA tail from one mirror of each
core, nfet mirror load) forces the top of Rx (res_high_po_1p41, l = 292 um, R1's type and
width) to the ladder's 13/36 VDD tap through a pass pfet (w 8, l 2); a same-size pfet copies
the current to ib_cp. A 0.8 pF MIM from the pass gate to VDD is the loop's dominant pole; a
pfet clamp turns it off in pd; two matched weak pfets (0.37 to 0.79 uA) pull the amplifier's
mirror nodes up so that none floats while the supply steps (doc/failures.md: the oscillator
deck's .op stalled at sf_cold without them). The other four outputs and vpre are untouched.

`python3 benches/model.py --pump-bias --corner C` (.op, default reltol 1e-3, rshunt 1e12;
ge_bias with ib_cp into a copy of ge_cp's input diode, the other outputs into diode nfets; R1
from lpf_char's .ac run under the same header), at each corner's supply and process, at its
own temperature, -40 and 125 C, each at the low, nominal and high res parameters (0.1 CPU-minute
a corner; the cell with its two pull-ups):

| corner (supply) | ib_cp at its own temperature and res (uA) | R1 (kOhm) | ib_cp x R1 over 3 temperatures x 3 res sets (V) |
|---|---|---|---|
| tt (1.8 V) | 9.515 | 33.410 | 0.3167 to 0.3199 |
| ss_hot (1.71 V) | 7.545 | 40.065 | 0.2991 to 0.3023 |
| ff_cold (1.89 V) | 11.963 | 27.930 | 0.3341 to 0.3374 |
| sf_cold (1.71 V) | 9.230 | 32.503 | 0.2995 to 0.3028 |
| fs_hot (1.71 V) | 8.489 | 35.472 | 0.2995 to 0.3020 |

At tt, ib_cp runs from 7.92 uA (125 C, res high) to 11.43 uA (-40 C, res low) while I_cp R1
spans 1.0 %. The amplifier's offset (vx less the tap) is -2.5 to -8.9 mV (.op runs of the same
cell by a script in the build folder, not committed).

At each supply I_cp R1 holds within a 1.1 % span over -40 to 125 C and the res corners; the
supplies set its level (0.2991 to 0.3028 V at 1.71 V, 0.3167 to 0.3199 at 1.8 V, 0.3341 to
0.3374 at 1.89 V, the supply's ratio), which the count cancels. Before, ib_cp x R1 read 0.2994 (sf_cold) to 0.3505 V
(ss_hot), with no such cancellation. The other outputs read the same to 0.000 % and vpre the
same to 0.000 mV at the five corners and tt at -40 and 125 C (.op of the cell before and after
side by side, psel 00, 01 and 10; a script in the build folder, not committed); the supply current rises
by 18.4 uA at tt (33 uW). A transient (a build-folder script; trap, 5 ns steps at most: supply ramp, pd high from 14
to 18 us, then a 2 % supply step) starts at all five corners, ib_cp settles within 1 % 0.06 to
0.11 us after pd falls, and follows the supply step by 2.1 % (as VDD / R should).

ge_cp scales every current from ib: A2's tail (40 units of ib/10) stays 1.48 times the largest
pump current (27 units) at any ib; A1's tail falls with ib_cp to 1.5 uA at ss_hot (1.75 before).

## 4. The one table and the rule

model/icp_table.py holds the table, from which the rest follows:

- UNITS = 10 12 13 15 17 20 23 27 (units of ib_cp / 10; steps 1.08 to 1.20): ge_cp's fixed
  10 units and segments of 2 1 2 2 3 3 4 (XMs1 to XMs7), checked by tests/test_icp_table.py;
- the rule: the code whose units are nearest in ratio to 226 x N / (K_vco counted, MHz/V),
  ties to the lower code (ge_model.icp_code_for, used by the model, ge/jitter.py and the
  logic bench's check);
- rtl/ge_icp.sv's thresholds, written by model/gen_ge_icp.py (the file says it is generated;
  a test compares it with the generator's output and the RTL's integer arithmetic with the
  rule over 4,000 random channels and counts);
- the spe bench's current table (ge/spe_measure.py imports UNITS);
- the model bench's pump: UNITS x ib_cp / 10 with ib_cp measured at the corner (one .op run
  at each of the res parameter sets: the pump follows R1 over the res spread).

At tt the rule's targets lie at 9.3 to 17.8 units over the five corners' channels; codes 0 to
4 are used, and codes 5 to 7 leave 1.6 times headroom for a slower extracted ring (lower
K_vco).

Logic bench (`python3 benches/logic.py`, Icarus): 14 cases, 0 failures, 0 unknown outputs;
test_icp_rule reads code 5 at N 19.8 (K counted 218.8 MHz/V) and code 4 at N 12.5 (171.9
MHz/V), as the rule. 2.0 minutes wall, 2.0 CPU-minutes.

## 5. Model bench

`signoff sim signoff/gilded_edge.toml model --corner C` (schematic, default reltol for the
tuning chains and the .op, reltol 1e-4 and 100 ps steps for the DTC decks, as the bench's
docstring states), development runs on this branch with the final cell (one run at a time,
two ngspice runs at once inside it):

| corner | bw_mhz | pm_deg | spur_dbc | lock_error_ps | jitter_ps | ib_cp | CPU, wall (min) |
|---|---|---|---|---|---|---|---|
| tt | 0.8616 to 1.2642 | 53.905 | -38.990 | 32.583 | 5.6215 | 9.515 uA | 8.1, 5.6 |
| ss_hot | 0.7761 to 1.2847 | 51.650 | -33.465 | 61.619 | | 7.545 uA | 5.8, 4.1 |
| ff_cold | 0.8292 to 1.2817 | 54.060 | -43.122 | 51.382 | | 11.963 uA | 6.1, 4.4 |
| sf_cold | 0.8545 to 1.3088 | 54.061 | -38.618 | 49.109 | | 9.230 uA | 6.6, 4.5 |
| fs_hot | 0.7914 to 1.2240 | 52.936 | -32.050 | 58.823 | | 8.489 uA | 5.8, 4.1 |

loop_bandwidth over the five corners: 0.7761 (ss_hot) to 1.3088 MHz (sf_cold), inside 0.7 to
1.4 MHz by 10.9 % at the low end and 7.0 % at the top; phase_margin 51.650 deg at least. The
cell before its two pull-ups (ib_cp within 0.1 %) read tt 0.8621 to 1.2648, ss_hot 0.7765 to
1.2842 (spur -33.828), ff_cold 0.8298 to 1.2817 in the same bench.

Before (CI's sign-off run of f2f83c4): tt 0.7017 to 1.3308, pm 52.762, spur -38.801, lock
29.712, jitter 5.9887; ss_hot 0.7251 to 1.4177, pm 49.665, spur -29.785, lock 59.707; ff_cold
0.7440 to 1.3388, pm 52.894, spur -43.110, lock 46.214; sf_cold 0.8269 to 1.3974, pm 51.822,
spur -40.017, lock 50.000; fs_hot 0.7029 to 1.4006, pm 50.601, spur -32.899, lock 58.845.
At ss_hot the lower, narrower bandwidth filters the 2 MHz fractional spur more (N 12.96:
-33.465 dBc against -29.785). The jitter estimate (ISF and .noise at 810 MHz, tt) takes the
loop at the rule's code 1 (11.42 uA at tt's ib_cp; f_c 0.997 MHz, margin 56.5 deg).

## 6. The pump at the new currents (spe bench, tt, sample 1)

`python3 benches/spe.py --corner tt --seed 1` (signoff's first tt sample, extras on; charge
decks at reltol 1e-4, trtol 2, 1 ns steps at most), the final cell: static_phase_error_ps
38.43 (against 60; zeros -38.43 to +25.28 ps), the pump at 9.70 to 26.19 uA from its ib_cp of
9.698 uA with slopes 3 to 12 % above the table (the bench's check: 25 %), vdum within 118.7 mV
of vctrl under 7 ns one-sided pulses at 27 units (157 to 187 mV at 40 uA before), sign
threshold 14 ps, ofs centre codes -10 to -4 (49 s wall, 49 CPU-seconds). A2's tail (40 units)
stays 1.48 times the largest pump current (27 units) at every ib_cp.

At ss_hot and sf_cold, sample 1 (the same bench, 50 mV steps of vctrl): static_phase_error_ps
39.16 and 71.68 (1.9 and 2.0 minutes wall, one ngspice run each, side by side). Without
mismatch at sf_cold the bench reads 77.81 ps with this work's cells and 77.79 ps with the cells
before it (+72.39 against +72.35 ps at 1.25 V, code 0): the row's sf_cold miss is the PFD's
(pending static_phase_error), not the pump current's.

The same run with the cell before its two pull-ups stopped in the sign sweep ("sign never
changes over -24 to +24 ps"); the cells before this work read 10 ps there. Cause: ngspice
draws mismatch in netlist order, so a ge_bias with other devices makes seed 1 another chip for
every cell after it in the deck; that chip's sign flop switched at +26 ps (a copy of the bench
in the build folder with the sweep widened to +-64 ps read +26 ps, static_phase_error_ps
30.18). Shown by: the new ge_cp with the old ge_bias kept 10 ps, the new ge_bias with the old
ge_cp stopped, the new cells without mismatch read 6 ps. Any change to a cell that comes
before the PFD in that deck can redraw the sign flop out of the sweep; the bench's sweep
(benches/spe.py) is outside this work.

## 7. Not done here

- The loop bench (benches/loop.py) still takes ge_model.ICP_UA (the table at tt's ib_cp) for
  its model comparison while its transistor pump runs at the corner's ib_cp (7.55 uA at
  ss_hot against 9.52), and counts K_vco at fixed 0.65 and 1.05 V rather than at the
  VDD-fraction taps; it was not run on this branch.
- K_vco from the count segment that holds the channel (section 2) is not built; the model's
  three-point curves do not show the local slope's 8 to 23 % above the chord.
- The band search's mid-range vpre stays 0.85 V in the model (analysis.V_MID), while the chip
  searches at 17/36 VDD (0.805 V at 1.71 V).
- Rx's match to R1 (two layouts of one resistor type) and the amplifier's offset under
  mismatch are not simulated over samples; the model's bandwidth takes the nominal cell.
