# gilded-edge: design failures

Each design failure met while building the IP, with its cause and its fix, block by block. The
figures are from ngspice runs of the project's benches on the schematic unless a note says
otherwise.

## Design failures: the loop bench and its infrastructure

### Two d_cosim devices in one run
A first settling run put a divider model in a second d_cosim device beside the accumulator's.
ngspice loads one libvvp per process, so the second device stopped with "This VVP simulation has
already run and can not be reused". Fix: one d_cosim device a run; the divider model is built from
XSPICE gates.

### Time reversal in the Icarus shim
With the oscillator model's 1 GHz clock fed into d_cosim, the run stopped at 384 ns with "time
reversal in Icarus Shim VPI": ngspice took back a rejected time step after the shim had already
advanced. d_cosim cannot undo events, the XSPICE gates can. Fix: d_cosim sees only clk_ref, the
reset and the channel step; the counting divider is made of XSPICE gates and flops.

### A settling run of 5.6 us took 14 minutes with stand-ins alone
The 54 kit buffers of ge_pll cost about 3 ms an iteration (about 8 us a transistor), and the
oscillator model's clock put a 20 ps step on the whole run. Fix: the settling run's maximum step is
200 ps (the ring is a model there, and the DTC's edges are set by its own time-step control), and
its clk_out is not driven; the output frequency is measured from the divider's edges and the
moduli that they counted.

### First reference edge with no divider edge
The first alignment put the reference edge 300 ps ahead of a divider edge 31 ns in, so an earlier
reference edge met no divider edge and the pump ran up for 20 ns. Fix: the settling run holds the
sine until its start (SIN with a delay) so that the aligned edge is the first one.

### A held sine shifts the DTC's threshold
The first alignment runs held the sine at its trough for 35 ns. The DTC's input coupling charged
to the trough, so the first reference edge came 3 ns early (latency read as -3 ns). Fix: the sine
is held 2 degrees under its mean (14 mV at 0.4 V), where the slicer is low and the coupling is
nearly settled, in the alignment run and the main run alike.

### Check run released from hold at a random phase
A second check run held the pump off (hold = 1) for 60 ns with the sine running. The hold's
precharge pulled vctrl from its 1.054 V preset to 0.99 V (the output fell to about 973 MHz), and
at release the phase error was 9 ns: the PFD paired each divider edge with the next reference
edge and pumped down, so the nearest-edge check read two corrections as wrong and the cycle slip
put a modulus word inside the divider's load window (one miscount). Fix: no hold; the alignment
run places the first reference edge 200 ps after a divider edge, so a dn state left by an earlier
divider edge clears at that reference edge and the pairs are compared in order.

### Whole-deck operating point with the ring at rest
Without initial conditions the ring's operating point sat at its balance point and clk_out at
mid-supply; the TSPC divider has no DC path with its clock high and the operating point took many
minutes. Fix: the ring starts from outp = 0, outn = VDD, clk_out low, and the buffer's duty loop at
mid-supply.

### The whole transistor deck is slow
100 ns of the whole deck costs far over 30 minutes: about 1,600 MOSFETs at roughly 40 to 70 ms an
iteration and five iterations a 12 ps step on this machine. Fix: the specification's two-run form
in CI (loop bench), the whole run as `make loop-whole`; the DTC's kit latches and the divider are
being slimmed.

### The settling run with the DTC, PFD and pump on transistors
With those blocks and the kit buffers on transistors, 100 ns of the settling run took 78 s at a
100 ps maximum step (1,475 steps, four iterations each, 8.5 ms an iteration while the machine was
shared), about 73 minutes for the whole run. Fix: a 200 ps maximum step, which the DTC's own
time-step control still resolves to about 15 ps at its edges.

### The PFD's power-up state left to the solver
Comparing the sparse solver with KLU on the check run's deck, vctrl fell 62 mV in one and rose
14 mV in the other within 6 ns: with ref and div low, ge_pfd's flops hold either state at DC and
each solver's operating point chose another (doc/runs.md, section 3). A first fix set both
flops' outputs low by .ic; at t = 0 the slave latch behind the output put up back high, and the
pump ran up from the first picosecond (vctrl 1.026 to 1.330 V in the settling run's first 29 ns).
Fix: the loop bench sets each flop's slave latch (the kit cell's nodes a_1108_47# low and
a_1283_21# high) in every run with the PFD on transistors; vctrl then stays flat until the first
edge.

### No osc, dtc or loop figure in CI's sign-off run
CI's run of the first landing ended after 110 minutes with figures from spe, duty and dcm alone.
From the same configuration run in a clean clone here: osc at ff_cold had not finished its
sixteen bands in its 30-minute time-out (its fast bands rerun at a finer step); many dtc samples
stopped when the 0.3 V trim sweep lost its edges at the large trims (the bench then printed
nothing, range_ns included); and the loop bench ran its characterisation (13 minutes), a 39 ns
alignment run of the whole deck (10 minutes) and then a 220 ns check run beside the settling
run, past its 110 minutes. Fix: every transient deck runs on KLU (2.7 times faster on the whole
deck); the check run starts from t = 0 with no alignment run, and the divider model's delay comes
from the band search's last oscillator run; the dtc bench prints what it measured and leaves out
only the figures that the circuit did not let it measure; each bench's time-out is about twice
its longest run seen (signoff/gilded_edge.toml); .ci/run's last line names the machine's cores.

### A .spiceinit read half written
In a sign-off run of commit 87cace3 one spe run (sf_cold, sample 1, vctrl 0.45 V) printed "No
compatibility mode selected" and a zero-charge offset of 378 ps where the same deck had given
61 ps before. spice.run rewrote the run folder's .spiceinit in place for every run, and the spe
bench starts its runs side by side in one folder: that ngspice read the file while another run
truncated it, and ran without ngbehavior=hsa. Of the 473 ngspice logs of that run it was the only
one. Fix: the file is written whole and renamed (ge/spice.py, write_whole), and not rewritten when
it already holds the same text.

### The check run from t = 0 met the divider's power-up count
A check run that started its sine at t = 0, with no alignment run, paired its first reference
edge with the transistor divider's power-up edge (0.76 ns); the divider's next count was 8 cycles,
not a whole modulus, so dn stayed on for 12 ns until the second reference edge, vctrl fell by
about 0.14 V, and the run read count_errors 1 and correction_errors 2 of 9 at tt. Fix: the
alignment run is back and skips the divider's first edge; the first reference edge comes 200 ps
after the end of the first whole count, and the PFD starts with up set so that the power-up edge
clears it.

### The check run not started in lock
With the alignment back, the check run at tt counts every cycle right but does not start in lock:
the accumulator holds its reset for three reference edges (mod 20, the DTC code at its centre) and
its first running code moves the reference by about half a period, so the error swings to -1.3 ns
before the loop pulls it back, and two of nine corrections read with the wrong sign. In the second
cycle vctrl rises 1 mV while up is on and then falls 11 mV within 200 ps, some 350 ps after the
divider's edge: about 15 fC, far more than the pump's 20 uA could move, so a charge injection or
charge sharing at the end of each PFD pulse outweighs small errors. Not fixed yet, its source not
analysed: listed in signoff/pending as loop_check.

## Design failures: accumulator RTL and its d_cosim bridge

### Wire estimate written as an inline comment
The first cosim deck stopped with "unknown parameter (*)" on `Cwclk clk VSS 20f * wire estimate`.
ngspice reads `*` as a comment only at the start of a line, so the wire notes now sit on their own
comment line above each Cw element.

### Models header read through a relative path
The first run by hand could not find `build/bench/header_tt.spice`, because ngspice runs inside
the bench folder and the header path was relative to the project. The demo now passes an absolute
folder to Corner(), which also keeps it out of the shared build/bench folder.

### Modulus total off by more than one
The first test summed the moduli from the release edge and missed M N by up to 1.6 at N = 19.8. The
pair at the release edge carries no accumulation (residue 0, no carry), so the sum over M cycles
starts at the first accumulating edge. That sum is within one of M N for 19.3, 19.5, 19.8, 12.04
and 20.0.

## ge_dtc: design failures

### Code-dependent gate charge on the inputs
The first cut switched each finger's source between the tail and open, so a
parked finger stopped conducting. Moving fingers between the sides moved about
24 fC of gate charge from inp to inn at every strobe, a 13 mV step behind the
input coupling and reference filter that decayed over tens of ns. Code 0 read
90 ps apart depending on the code before it. Every input device now conducts
at every code and a cascode switch steers its drain to the load or to VDD, so
the gate charge no longer depends on the code. The imbalance is now a counted
current imbalance, whose offset Vov x (1 + x^2/8) is also five times straighter
than a width imbalance.

### Binary fingers below the minimum width
At one code unit of 0.05 um, the four binary fingers are far below the 0.42 um
minimum width. They are drawn at W = 0.42 um with longer channels; the LVT
model stops at L = 8 um, so bin1 and bin0 are stacks of two and four devices.

### Binary fingers weaker than their W/L
A 128-code sweep at 0.3 and 0.5 V showed a sawtooth of 20 ps in every
16-code segment: narrow, long devices carry less than their W/L, and bin1,
bin2 and bin3 stepped 0.73, 0.91 and 0.93 of their nominal share. Fix: their
lengths were shortened by those ratios; the next sweep's segments showed no
common sawtooth. bin0 and bin1 are now one stack of two and one device
(L 7.52 and 5.52 um, within the model's 8 um).

### Second stage stuck at the least trim
The first cut's NMOS second stage had its gates near 1.7 V at the least trim,
so its tail rose to 0.9 V and the output never fell below the inverter's
threshold. Resistor loads could not serve the 8:1 range of counted current
(trim times rng) either. The loads are now LVT PMOS diodes for the common mode
with 40 kOhm sense resistors for the differential gain, followed by source
followers and a PMOS second stage.

### Output chatter at slow slopes
At ff_cold and ss_hot a second rising edge appeared within a cycle: the second
stage's drain swing kicked its own gates back by about 70 mV. 8 fF from each
output phase onto the first stage now latches the decision for about 2 ns.

### Simulation time of the kit latches
The twenty code and trim latches (sky130_fd_sc_hd__dlrbp_1 and dlrtp_1) held
about 450 of the block's 620 transistors and took 88% of the transient's time;
one bench run took 21 minutes at tt. Fix: a seven-transistor latch drawn from
kit devices (pass gate, inverter, L=1 keeper, one reset or set device); rst
also holds the strobe shut through a nor3, so the reset device fights only
the keeper. The block is now about 290 transistors.

### Bench time still over its target
With the small latches the bench took 7 minutes at tt (13 CPU minutes in two
processes on a shared machine): ge_bias alone cost 40% of each transient's
time (37 against 27 CPU seconds for 16 cycles). Fix: ge_bias feeds ib in the
short full-scale sweeps, where the range and trim figures depend on its
corner current, and a probe writes its mean current; the long 128-code runs
and the 0.4 V runs take a DC source at that current (it reproduced full
scale within 0.1%). The trim of each INL run is interpolated from the sweep
instead of a second search. A run now takes about 10.5 CPU minutes, 5.7
minutes wall on the shared machine; still over the 5-minute target. The two
128-code runs (131 cycles each, about 1.5 CPU seconds a cycle) are most of it.

### Edge times that moved with the time step
With ngspice's default reltol of 1e-3 the same 13-cycle run gave delays up to
15 ps apart at 50, 100 and 200 ps maximum steps, in no order: the first
stage's nodes may wander by a millivolt, 10 ps at the sine's slope. Fix:
reltol 1e-4, after which 100, 200 and 400 ps steps agree within 4 ps, and a
200 ps maximum step costs no more than the old 100 ps one.

### Input coupling and reference that settled for hundreds of ns
The first cut biased inp through 3 kOhm from a 10 kOhm divider and fed the
reference side through a 170 ns low-pass. The first 10 to 15 cycles of a
transient sat up to 190 ps late, and a trim change carried history into the
following cycles. Both sides now hang from vb through equal resistors and
capacitors, so charge kicked into both at a code or trim change cancels. The
final 2.5 kOhm and 3.6 pF (10 ns), started from the sine's trough at tt, give
an edge in every cycle; the first comes 2.5 to 2.8 ns early (the coupling
capacitor holds the trough's charge), cycle 4 is within 40 ps, cycle 5 within
10 ps, and 1 ps is reached after 9 cycles at 0.3 V and 11 at 0.5 V, where a
36 ns tail from vb's own divider and capacitor remains. Open: a correct first
edge after a held trough needs the coupling precharged, which no passive
network does.

### One-cycle memory of the previous code
With 5 kOhm and 1.8 pF, code 64 read 11 ps early after a code 0 and 14 ps
late after a code 127, decaying by about 0.3 a cycle. The input network
remembers the first stage's Miller charge: the counted fingers' drains follow
oa and ob through their triode cascodes, and oa and ob swing 0.8 V at every
decision. Fix, in part: 3.6 pF and 2.5 kOhm on each side (same 10 ns) halve
the step on inp and inn; code 64 now reads 8 ps early and 6 ps late. What is
left shows as a 10 ps step at code 80/81 in the accumulator-order sweep. A
full fix needs the fingers' drains held still (cascodes in saturation, which
the 1.8 V supply has no room for) or neutralising capacitors.

### Warm-up that did not match the sequence
The 128-code sweep repeated its first code (127) for the lead-in cycles, so
that code followed itself once and read 63 ps off the line, the sweep's worst
point. Fix: the lead-in plays the sequence's last codes, so every code follows
the code it follows in the loop.

### INL from the comparator's code-dependent gain
After the fixes above, 0.5 V and 0.3 V read 49 and 53 ps, a smooth convex
curve: the local slope is 10% below the line in the lowest segment and 24%
above it in the highest. The sine drives only side A, so the gain from the
sine to the first stage's output is the counted width on side A, which falls
as (1 - x); the comparator's delay grows as 1/(1 - x), steepest at code 127.
The thermometer fingers were regraded by a least-squares fit of their steps to
the best line: INL 26 ps (0.5 V) and 21 ps (0.3 V) at tt. A second fit moves
it by under 1 ps: no grading of segment ends straightens the slope inside a
segment. With the wider trim mirrors (below) tt reads 28 and 25 ps, ff_cold
35 and 37 ps. Open: the row's 20 ps is not met. A full fix keeps the counted width on
the sine's side constant (fingers that move between counted and dumped on the
reference side only) or drives the reference side with the sine's inverse.

### Trim steps read as 5.7% and non-monotonic
The first run's step figure (0.4 V, trims 0, 1, 127, 128, 254, 255 in one
transient) read full scales of 1.226, 1.214, 2.115, 2.016, 2.833 and 2.671 ns:
the reference side's 170 ns low-pass carried the gate-charge shift of a tail
change into the following cycles. With the equal input networks and one
settle cycle the steps read 0.4% and 0.6%, but 255 still read 7 ps below 254;
the sweep now gives every trim two settle cycles. Largest step now: 0.57% at
tt (the least trim, 1.4 uA on 80 uA) and 0.48% at ff_cold; the 0.5% target
is missed at the least trim of tt.

### signoff's netlist without ge_bias
signoff gives the dtc bench a netlist holding ge_dtc alone, so the deck's
ge_bias instance (the source of ib) was unknown to ngspice. Fix: the bench
includes ip/ge_bias.spice itself when the netlist lacks it.

### Range short at ff_cold
With the new input network and finger widths, full scale at the largest trim
and 0.5 V read 1.964 ns at tt and 1.682 ns at ff_cold, under the 1.75 ns row
(cold, fast devices need less overdrive for the same current). Fix: the trim
mirrors are 1.25 times wider, so the top tail current is 430 uA (5.4 times
the base) instead of 360 uA; full scale grows as its square root. tt now
reads 2.19 ns and ff_cold 1.87 ns.

### No edge at the largest trims at 0.3 V, slow and hot
At ss_hot and 0.3 V peak, trims 192 and 255 (rng 0) gave no edge at code 0
or 127, though full scale at trim 128 (3.54 ns, about 0.55 of the crest)
still did. The 3.6 pF input coupling passes 0.84 of the source, the output's
8 fF positive feedback adds hysteresis, and the trim that gives 1.75 ns at
ff_cold and 0.5 V gives 1.6 times the overdrive at ss_hot, so the threshold
passes the crest. Open: the range row and this condition pull the trim
ceiling apart by the corners' spread of overdrive; a tail current that falls
with temperature and slow devices (or a ceiling set by the logic per corner)
would serve both. find_trim never picks these trims at 0.3 V: 1.67 ns there
needs the least trim or rng 1.

## Failures met on ge_bias, ge_pfd, ge_cp, ge_lpf and the spe bench

### ge_bias

- Vsg/R core held at the rail: the loop's pfet follower (Mb2) sat in its bulk well at VDD; body effect
  raised its threshold by about 0.3 V and at sf_cold, 1.71 V, gb fell to 0 and the current halved.
  Fix: Mb2 in its own well tied to its source (nb).
- Start-up never released: the sense device on cb (0.5 V, lvt) could not hold the start-up node low
  against the weak pull-up, so the kick stayed on and added 12 uA. Fix: the sense devices are copies of
  the cores' diode devices, so the running core sinks its full 5 uA from the start-up node.
- A wide (w = 16) Vsg device put the CTAT core in weak inversion: the current fell 55% from 25 to
  125 C and nearly vanished at fs_hot. Fix: w = 8, l = 1, nearer moderate inversion.
- The Vsg/R loop rang at ff_cold after pd fell (4.5 to 24 uA). Fix: 0.8 pF MIM on gb to VDD as the
  loop's dominant pole.
- Result (dc, diode loads): 8.50 uA (fs_hot) to 11.76 uA (ff_cold), -15% / +18%; 9.8 to 10.1 uA from
  -40 to 125 C at tt. vpre = 13/36, 17/36, 21/36 of VDD (0.65, 0.85, 1.05 V at 1.8 V).

### ge_pfd

- ref led div by 18 ps at equal inputs: ref alone loaded the retiming inverter and the A pin of the
  sign latch's clock gate. Fix: a dummy inverter on div and a second, unused or2 with its pins
  swapped, so each input sees the same load.

### ge_cp

- DC operating point failed (gmin and source stepping, "singular matrix") and every op fell back to
  a 20 s transient op. Cause: nodes left between two off switches (idle bleed bits, off units).
  Fix in the benches: `.option rshunt=1e12` (1 pA at 1 V) and nodesets on the bias cores.
- Zero-charge point moved from -46 ps (0.45 V) to +63 ps (1.25 V) at 10 uA. Cause: the 5-transistor
  amplifiers had a gain of 30, so the dummy node sat up to 15 mV off vctrl, and all four units'
  steering nodes (idle ones too) shared charge with vctrl at each edge. Fix: loads and pairs at
  L = 1 to 4 (gain 65), and a series enable switch that takes an idle unit's drain off its steering
  node. Result at 10 uA, tt: -27 ps at 0.45 V, +1 ps at 0.85 V, +10 ps at 1.25 V.
- Transmission-gate steering switches (to conduct over the whole vctrl range) were tried and were
  worse (-100 ps at 0.45 V): the idle current through a 9.5 kOhm gate left the steering node 95 mV
  off vctrl. Single pfet/nfet switches kept.

### spe bench

- 100 ps maximum steps put the charge of a cycle 0.3 fC off (slope 4 uA for a 10 uA pump); 10 ps
  steps take a minute a copy. Fix: 100 ps maximum step with trtol = 1 agrees with the 10 ps run to
  0.05 fC (5 ps at 10 uA) at a fifth of the time; two decks run at once.
- fs_hot, 0.45 V, 10 uA: zero-charge point at -97 ps (row max 60): a fixed +0.8 fC a cycle into
  vctrl, not scaling with icp. Cause: each idle ofs bit left its source's drain at VDD behind an open
  pfet switch on vctrl. Fix: each bit steers its current to vctrl or to vdum, so no open switch has
  VDD behind it. Result: fs_hot 44 ps, and tt at 0.45 V from -34 to -19 ps.
- sf_cold, 1.25 V: zero-charge point at +74 to +83 ps, growing with icp: up weaker than dn. A1's
  5-transistor pair cannot pull vbp low enough at a 1.25 V input with slow, cold nfets (replica node
  1.035 V against 1.25 V), and A2 leaves vdum 28 mV under vctrl. Trials: lvt steering switches with
  the up pfet in its own well fixed 0.45 V at sf_cold (-6 ps) but not 1.25 V (-101 ps: the dn nfet's
  body effect); transmission gates on both sides fixed 1.25 V (-23 ps) but broke 0.45 V (-98 ps).
  The fix left open is a rail-to-rail folded-cascode amplifier for A1 and A2.

## ge_vco and ge_obuf: design failures

Each entry: what failed, its cause, the fix. Figures are from ngspice runs of
ge/vco_char.py decks (ge_vco + ge_obuf with clk_out's loads).

### Ring never starved; K_vco 1.4% over the whole vctrl range
- Seen: band 0000 at tt ran 950 to 964 MHz from vctrl 0.45 to 1.25 V.
- Cause: the header mirror's diode was a plain pfet_01v8 (1.28 V source-gate
  at 70 uA for W/L = 20), so the V-to-I NMOS had no drain headroom and
  sat in triode; the header also outran what the small ring inverters drew,
  so vring sat near VDD and the ring ran on its own drive, not the current.
- Fix: pfet_01v8_lvt diode and header (0.58 V at 70 uA for W = 40 um),
  ring inverters 2.5 times wider so that vring sits at 1.2 to 1.45 V, fixed
  current cut to 4 x ib and the V-to-I resistor halved. Tuning became
  1053 to 1370 MHz in band 0000 at tt (ratio 1.30).

### pfet_01v8_lvt has no model bin below L = 0.35 um
- Seen: "could not find a valid modelname" for the ring's PMOS at L = 0.3.
- Fix: ring PMOS at L = 0.35 (the LVT minimum), ring NMOS at L = 0.3.

### Band bank ratio far too large at first
- Seen: with an 18 fF unit the slowest band ran under 300 MHz while the
  fastest stayed near 1 GHz (ratio over 4.5 before tuning).
- Fix: 12 fF unit (binary 12/24/48/96 fF on each of the six ring nodes).

### clk_out duty 48.0% (sf_cold) to 52.8% (fs_hot) without a loop
- Seen: the ring's differential crossing sat within 0.2% of 50% at every
  corner, but each CMOS stage after the comparators added 0.5 to 3.8% of
  its own at the skewed corners (its switching point moves with the
  NMOS/PMOS ratio while its input edge is slow).
- Fix: a duty-cycle loop inside ge_obuf: clk_out averaged by an RC,
  an integrating OTA against VDD/2, and an NMOS stack that skews the first
  inverter's pull-down. A first cut with 1 um trim devices reached only
  48.4% at sf_cold with the trim fully off: the stacks were widened to 4 um.

### Duty loop built inside the comparator subcircuit
- Seen: "singular matrix: check node xbuf.xb.vavg"; fs_hot runs hung.
- Cause: a text edit put the loop before ".ends ge_obuf_d2s" (a match of
  ".ends ge_obuf"), so each comparator held a floating copy of the loop.
- Fix: the loop moved into ge_obuf itself.

### Duty loop at its rail at sf_cold
- Seen (duty bench, no mismatch): fs_hot 50.26% (387.6 MHz) and 50.63%
  (1004.2 MHz), so the loop corrected the 52.8% seen without it; sf_cold
  slowest band 48.63% at 377 MHz and fastest band 47.88% (1012 MHz).
  Both trim stacks widened to 8 um moved sf_cold the wrong way (48.06%).
- Probed (sf_cold, slowest band, 60 ns from vtrim = VDD/2): vtrim fell
  at 11 mV/ns to 0.24 V and was still falling, while the duty stayed at
  48.7%. At tt the old loop was no better placed: vtrim drifted from 0.73
  to 0.48 V over 150 ns with the duty flat at 50.21%, i.e. the loop sat in
  the dead band below the NMOS trim's threshold.
- Cause: the trim could only add pull-down on ia (duty down). Duty up came
  only from the fixed ib-side stack at vref, relayed through the weak
  latch, which is too little at sf_cold (slow NMOS at -40 C). Wider stacks
  loaded ia more than they relayed.
- Fix: a PMOS stack on ia (gates a and vtrim, 8 um) adds pull-up while a
  is low when vtrim falls, so the trim moves the first inverter's
  switching point both ways; matching PMOS and NMOS stacks on ib at vref
  keep the sides alike at balance. With it the loop settles inside its
  range at every corner (duty bench, no mismatch; slowest and fastest band):
  tt 50.54 / 50.91% (vtrim 0.85 / 0.88 V), ss_hot 50.43 / 50.94%,
  ff_cold 50.63 / 51.05%, sf_cold 50.62 / 51.22% (vtrim 0.41 / 0.51 V),
  fs_hot 50.36 / 50.68% (vtrim 0.99 / 1.02 V). The buffer draws 1.5 mW
  at 1061 MHz (tt) and 1.9 mW at 1222 MHz (ff_cold), in its 3 mW budget.

### vref kicked by the trim stack's gate
- Seen: vref (two 93 kOhm resistors) moved 25 mV each cycle at sf_cold,
  as large as a 1.5-point duty error at the OTA's input.
- Cause: the ib-side trim stack's gate on vref couples its switching
  source node into the high-impedance divider.
- Fix: 0.2 pF MIM on vref (tau 9 ns); vref now holds within 3 mV.

### Loop settles 0.4 to 1.2 points above 50%
- Seen: with the loop settled (vtrim steady), clk_out's duty measured at
  VDD/2 is 50.36 to 51.22% over the five corners, highest in the fastest
  band (the ripple on vavg is smaller there, so ripple alone does not
  explain it).
- Cause (not yet separated): the RC average of clk_out is not its
  crossing duty when the rise and fall shapes differ under the 200 fF
  load, and the 5-transistor OTA rectifies the 50 to 250 mV ripple on vavg.
- Open: a second averaging pole would test the ripple part; both parts are
  inside the +-1.5 point aim without mismatch.

### Duty bench too slow for CI (11 to 12 minutes a corner)
- Seen: a duty bench run at one corner took 646 to 668 s; the osc bench
  took 78 to 117 s a corner.
- Cause: each band was tuned, then held 150 ns from vtrim = VDD/2 for the
  duty loop to settle, at a 14 to 20 ps step, one band after the other,
  with ge_div and ge_dcm in the deck as loads.
- Fix: the duty run starts the loop from its settled trim of a run
  without mismatch (a table in benches/duty.py), settles 48 ns and
  measures two short windows that must agree within 0.1 points (else it
  runs again from where the trim ended, settling twice as long); the two
  bands run side by side. A 40 ns settle was too short: each run's ring
  start-up kicks the trim by 40 to 80 mV, which the loop takes about 40 ns
  to take out, so restarting from the end trim did not help either.
- Checked at tt against the 150 ns version on the same circuit: slowest
  band 50.539% against 50.537%, fastest band 50.911% against 50.945%
  (a run at tt fell from 668 s to 97 s, and takes 157 s with the
  tuning runs below; two ngspice runs at once).
- The first cut sat at the band end nearest the target and tuned the far
  end only when the band reached it: fs_hot's fastest band (940 MHz at
  0.45 V) then needed three runs, 208 s. Each band now has one short
  two-end tuning run before its duty run. The slowest band at ss_hot runs
  at 251 to 313 MHz, so its windows are 12 ns (three or more edges).
- Mismatch samples at tt took 163 to 190 s under load, the fastest band's
  14 ps step being the longest part: its duty run now takes the largest
  step giving 50 a cycle at its frequency (17 to 18 ps near 1.06 GHz),
  which moved tt's fastest band from 50.911 to 50.895% and the run to 150 s.
- With mismatch (5 samples at tt) the duty was 50.65 to 51.37%, and at
  sf_cold 51.04 to 51.73% (over the +-1.5 point aim in two samples, inside
  the 47 to 53% row). At sf_cold the settled trim spreads from 0.25 to
  0.78 V between samples, so one band run in ten drifted 0.107 points and
  ran again (256 s for that sample; the others took 126 to 149 s).

## Design failures: ge_div and ge_dcm

### ge_div: output at the end of the modulus chain reads the word too early

A cycle-level model of the 2/3 chain (four cells, flops updated on their own
input edges) was run before the transistor netlist. With div taken from the
first cell's modulus output, the cells read p3..p0 in the 14 to 17 input
periods before that output edge, and those reads set the cycle after it. A
word launched 10 ns after a div edge would then set the cycle after next at
990 MHz, and one cycle later it arrives inside the read window.

Fix: the cycle now starts where the chain's read starts. A load strobe (o1 low
while cells 2 and 3 wait) loads all five bits two input periods before the
last active cell's decision, and div is that strobe retimed by o0. Every read
of the cycle then falls after the load and before the next one, for every
modulus from 8 to 31. The bypassed cell is held waiting (o = h = m = 0), so it
re-enters at the same edge at which the three-cell chain would have started.
The model counted every cycle right with random words of 8 to 31 and 15/16
runs before the netlist was written.

### div bench: a PWL source with one point

The constant-word cases wrote `pwl(0 1.8)` for bits that never change, and
ngspice stopped with "timestep too small" on that source's branch. Fix: a bit
that never changes gets a DC source (since replaced by a tie to the buffer's
supply or ground, below).

### ge_div: slow operating point with clk held high

With clk high at the operating point, the TSPC first stages have no DC path
(the clocked PMOS is off), and ngspice's gmin and source stepping both failed
after 8 minutes on the dcm deck. With clk low it converges at once. Fix in the
benches: the clock source starts so that clk is low at time zero. A deck that
starts ge_div with clk high will be slow to start.

### dcm bench: inv_4 cannot drive clk_out's load at 1 GHz

An inv_4 into ge_div's clk pin, a clkbuf_16 input and 100 fF gave 0.45 ns
ramps that did not reach the rails, 33% duty at clk_in for a 50% source, and
15 Newton iterations a step in ge_div. Fix: inv_16, with the source's low
time set from a short run so that clk_in has the wanted duty.

### dcm bench: `>` in the control script

`let decision = v(cmp)[n] > 0.9` wrote a file named 0.9, and the search kept
bits that it should have cleared. Fix: `gt`.

### dcm bench: .ic ignored after a failed operating point

The averager's preset was lost when the operating point failed (clk high),
so the search started with the average at VDD and read 63% for a 46% input.
Fixed with the clock start above.

### div bench: modulus 31 at 1 GHz stops near 130 ns

The constant_31 case stopped with "timestep too small" at 129.75 ns, on the
branch of the mod0 source (a DC source loaded by one buf_2 input). Probing
every node there: the chain's state matched that of 31 and 62 ns before
within 0.1 V, so no state of the divider caused it, but the register's
outputs (TSPC third stages) had floated for 28 ns with p0_n at -0.105 V.
The same deck stopped at the same time with gear, with a 1 kOhm resistor in
series with each mod source, with a PWL clock, with the new two-flop
divider, and, with the divider replaced by a single inverter, at 130.75 ns.
Every stop fell on the clock source's falling-edge corner (x.75 ns), which
lies half a step off the 20 ps step grid. Fixes: a constant mod bit is tied
to the buffer's supply or ground (no source of its own), and the clock
source's corners lie on the 50-a-period step grid (delay rounded to a whole
step, 2-step edges into the clkbuf_4). With both, constant_31 runs through.

### ge_div: word register held by charge for a whole cycle

The register's outputs were TSPC third stages, which float while the load
strobe is low: up to 52 ns (31 periods at 600 MHz) with no DC path, enough
for leakage at 125 C to change a bit. Fix: each bit is a static latch
(transmission gate, inverter, L=1 feedback inverter), open from the load
event until o0 falls, about one input period, and closed one input period
before div rises.

### ge_div: latch node loaded by the range bit's gates

The first latch register took ext from its stored node, which also drove
the gates of cells 2 and 3 (about 10 fF). At 2 GHz the 350 ps load pulse
left ext at 0.9 V when 22 followed 15 or 13 (the range turning on), the
keeper resolved it 2 ns later, and those cycles counted 24. Fix: the stored
node drives only its own inverter; ext comes from a further inverter.

### ge_div: charge sharing in the load stack

The load condition first sat in the output flop's first stage, whose node x
is dynamic while o0 is high, under a five-high NMOS stack. With o1's
complement at the top, o1 falling while cell 2 or 3 did not wait connected
x to stack nodes discharged earlier: three extra load pulses in 20 cycles
at 2 GHz, mid-cycle, each reloading the word (harmless only while the word
is steady). With it at the bottom, o2 falling did the same to 0.4 V, once
a cycle. Fix: the load condition is a static gate (its PMOS network holds
load_n up) into a plain flop, 4 devices more.

### ge_div: 322 devices in the whole-loop transient

Three flops a cell (o, swallow, m) with static next-state gates, and a
register with output inverters, made 322 MOSFETs. Fix: the swallow state
is m & p (p is constant while any cell that reads it has m high: the load
comes while cells 2 and 3 wait, and cells 0 and 1 read p only from their
wait state, two or more of their input periods later), so a cell has two
flops; the next-state logic sits in each flop's first stage, cell 3's
range clear is one series NMOS in each flop, and a register bit is a
six-device static latch. An event model of the chain
counted every cycle right with random words of 8 to 31, 15/16 runs and
launches from one input period after a div edge to one before the next,
before the netlist was changed. 203 MOSFETs (the 200 aimed at is missed
by the static load gate above).

### ge_div: internal nodes named like the ports

The first 197-device netlist wrote the output flop's second and third
stages inline and named their stack nodes b and c, which were also the
flop's ports for ob2 and mb2. Cell 2's outputs sat at 0.7 to 1.0 V, o2
toggled at o0's rate and the constant_31 case saw one div edge in 125 ns.
Fix: the stack nodes are s2 and s3.

### dcm bench: 11.4 minutes a corner

Each reading ran two warm-up transients (the source's low time, then the
averager's start) and a 67 ns search at 10 ns a decision, with ge_div's 322
devices in every deck. Fix: one 8-period run a frequency at 50% measures
the inverter's duty shift and the average's offset from VDD x duty, which
set every reading's source and averager preset; decisions come every 6 ns
(4.8 ns after each sel change); ge_div has 203 devices. 2.7 minutes at
ss_hot.

## Design failures: the loop over corners, the logic and the model

The figures below are from ngspice runs of the loop bench at tt and ss_hot (schematic) and from the
runs named in each note.

### Check run: the first edge used the DTC's reset trim
The check run pulsed the DTC's reset at power-up, so its first reference edge came with code 64,
trim 128 and range 0, and the second with the locked trim 123 in range 1: the error stepped by about
160 ps between the first two edges (settling run at tt). Fix: no reset pulse; the DTC's code, trim
and range latches start from the locked values (benches/loop.py, dtc_start), and the accumulator's
RTL is preloaded with the state that a locked run has before its first edge (ge.cosim.preload_state,
a bench parameter of the d_cosim wrapper).

### Check run: vctrl from a three-point tuning curve
The locked vctrl came from a chord between 0.85 and 1.25 V; on the transistor ring it gave
993.2 MHz instead of 990 MHz at tt, so the divider gained about 60 ps a cycle and no cycle lagged by
more than 60 ps (0 of 9 judged lagging). Fix: secant steps on single oscillator runs find the vctrl
for the channel within 1e-4 (990.014 MHz at 1.0463 V at tt); the points join the tuning curve.

### Check run: lowering vctrl by the PFD start state's charge changed the divider's first counts
The PFD starts with up set so that the divider's power-up edge clears it; until that edge
(0.76 ns at tt) the pump raises vctrl by 16 mV (10 mV with the 3-bit pump at 18 uA). Starting the
run that much lower changed the operating point from which the divider powers up: its cycle after
the paired edge counted 24 instead of 20 and the check run began 3.8 ns out of step. Fix: the preset
stays at the locked vctrl and the step is logged; the alignment run and the main run start from the
same operating point.

### Check run: corrections of the wrong sign where the divider lags
With the first pump (2.5 uA amplifier tails) the check run at tt and at ss_hot judged 9 cycles
(5 leading, 4 lagging) and read 2 lagging cycles with a net charge of the wrong sign (-1.7 and
-0.5 fC at +305 and +202 ps at tt): vdum swings 15 to 38 mV about vctrl from cycle to cycle (ss_hot)
and each switching of the steering pair shares that charge with vctrl. Fix in progress: the pump
with a 40 uA follower for vdum (see ge_cp below).

### Settling run: the modulus word read where the model divider has no buffers
The settling run leaves out the kit buffers that feed only the modelled ring, divider and monitor;
the lock figures read the modulus word at ge_div's inputs, which no longer existed ("no such vector
xpll.mod4"). Fix: the word is probed at the logic's outputs in runs whose divider is a model
(benches/loop.py, mod_word).

### ge_ctrl: locked dropped in tracking at N = 19.8
In the logic bench's first full run the lock indicator cleared in tracking with frequency lock
held: the lock point's centring was recomputed from every 64-decision block, and with 3 ps rms of
sign noise one block crossed its threshold. Fix: centring clears only after two blocks in a row push
ofs the same way.

### ge_ctrl: the icp rule was most of the logic's area
Seven parallel 16 x 32-bit products took 7,058 of ge_ctrl's 10,369 generic cells in Yosys. Fix: a
serial divider of 34 cycles, started when the K_vco count is taken and done inside the 192-cycle
precharge: 542 cells, 3,857 for ge_ctrl.

### Model: the LMS regressor was zero at r = 1/2
At a fraction of 1/2 the regressor sign(r - 1/2) had a non-zero mean and fought the lock-point loop
(found by reading the code). Fix: the regressor is the residue's top bit r[23] in the model. The
logic's ge_lms has taken r[23] since it was written (rtl/ge_lms.sv, half_delay); only its comments
said sign(r - 1/2), and they now give the rule as the model's.

### Model bench: the bandwidth scan took 48 s
Each of 1,107 evaluations summed 801 aliases on a 300-point grid. Fix: 100 aliases (1e-5 of |L|),
an 80-point grid and secant refinement: 3.4 s.

### Jitter: 42.9 ps at 810 MHz against 15
An estimate from the ISF and .noise (make phase-noise, tt): 42.7 ps of it comes from ge_vco's
control path, whose fixed ring current is an unfiltered x64 copy of ge_bias's ib (0.40 nA/rtHz into
vring at 1 MHz, -77 dBc/Hz free-running, against -102.5 dBc/Hz from the ring's own devices). Fix not
made yet: an RC-filtered header for the fixed current, a tuning mirror of 4:1 or less and L of 2 um
or more, for 62 pA/rtHz or less.

### Trim search: the target never bracketed
The loop's trim search read two trims either side of a coarse estimate at the default tolerance and
kept the nearest single reading (trim 123 at tt, 2.4% short at 0.3 V). Fix: a coarse pass a range,
a switch of range where it cannot reach the target, fine passes of five trims at reltol 1e-4 that
widen until two read trims bracket the target, and interpolation between them (trim 129 at tt,
between 127 and 131). ge_bias feeds every pass.

### osc at ff_cold ran most fast bands twice
The fixed first step (14 ps for bands 0 to 3, 20 ps for the rest) was too coarse above 1.43 GHz, and
each such band was run again at a finer step. Fix: each band takes its step from the faster band
measured before it.

### div bench: words timed from a separate phase run
The phase run and the main run powered up in different states, so words launched from the phase
run's edges missed the main run's edges (14 of 14 miscounts at ss_hot, 990 MHz). Fix: one run a
case, whose words are launched from that run's own last settling edge: 0 of 14 at ss_hot.

### div bench at fs_hot: settling window too short
A power-up edge at 0.72 ns and a 28-period count before the run of 8s left two edges in a 33 ns
window. Fix: the window holds one more longest count (32 periods).

### ge_div at sf_cold above 1 GHz (open)
The divider counts 8 whatever its word at 1.392 and 1.67 GHz at sf_cold (right at 1.0 GHz); the
cause is not analysed yet (signoff/pending, div_top_speed).

### ge_pfd: a bare nand as the reset
With the two reset buffers replaced by the nand alone, up and dn oscillated about every 450 ps
while ref was high: the reset pulse was shorter than the kit flop's own clearing time. Fix: one
buf_1 kept in the reset path (both-on time 346 ps at tt, 250 to 492 ps over the corners; listed as
pump_both_on).

### ge_cp: A1 as a five-transistor pair
At 40 uA and vctrl 1.25 V the replica ran 115 mV under vctrl: a five-transistor output cannot go
below its tail. Fix: both pairs folded onto one output.

### ge_cp: the folded A1 driving a 1 pF vbp
The replica loop oscillated (rep +-50 mV, about 25 ns period, growing): two high-impedance poles.
Fix: vbp from a diode-fed quarter copy of the source, which A1 trims by current, with the dominant
pole (2 pF) on rep.

### ge_cp: an 80 um2 A1 pair on vctrl
A1's slow settling coupled a steady -6 nA into vctrl. Fix: a 4 um2 A1 pair; its offset reaches the
current only through the devices' output conductance.

### ge_cp: steering pfets with their bulk at VDD
Body effect gave a 0.16 V drop at 10 uA and -38 ps at 1.25 V. Fix: the steering pfets in their own
n-well at node p.

### ge_cp: steering nfets at sf_cold
Regular steering nfets gave zero-charge points of +60 to +76 ps at sf_cold; LVT nfets brought them to
+36 to +62 ps in a six-point design run. The error is still there (static_phase_error). LVT steering
pfets (L = 0.35) gave -225 ps at sf_cold, 1.25 V, code 0, and were not kept.

### spe bench: charge read from C2 alone
The 0.25 to 0.5 pF that the pump and ge_vco's input put on vctrl were left out of the charge, so
slopes read 70 to 80% of the pump current at sf_cold. Fix: that capacitance is read from a 1 MHz
AC run at each point and added to C2.

### Logic bench: gain error read 127 steps against T_out
The bench's gain figure read -0.78% at the right trim: each code step moves the residue by 1/128,
not 1/127. Fix: 128 steps against T_out, with a known-answer test.

### Model bench imported itself
benches/model.py shadowed the model package (the script's folder comes first on sys.path): a
circular ImportError. Fix: the script's own folder is taken off sys.path.

### Model bench: tuning curves read 5 ns after each vctrl step
vring follows a vctrl step with a time constant of about 3 ns, so the 8 ns window that began 5 ns
after the step read 0.6% low at 0.85 V: K_vco of the 0.45-0.85 V segment 4.7% low and of the
0.85-1.25 V one 1.7% high (ss_hot, band 3, against 16 ns windows after 10 ns at 5 ps, reltol 1e-4).
Fix: 12 ns of settling (0.08% at 0.85 V, K_vco within 0.6%), affordable since the tuning runs
leave out ge_div and ge_dcm behind ge_obuf (0.013% on the frequencies, a quarter of the time).

### Model: the LMS's parking test too strict
"Last 4 steps within 1 code" never held at N = 12.80, where sign-sign dithers +-2 codes. Fix: the
last 8 steps within 3 codes; the bench still fails where that does not happen.

### Duty bench: a one-end tuning run moved vctrl
Running the fastest band at 0.45 V alone first read 1071.0 MHz at 1.25 V at ss_hot where the
two-end run reads 1063.0 MHz, which moved vctrl and the duty. Fix: the fastest band keeps its
two-end tuning run; only the slowest band skips its own.

### Loop check run: a clock path carried into a different vctrl
A first carried start took only the ring's, buffer's, divider's and monitor's nodes from the
lead-in run at a time after the divider's second edge, and reset vctrl to the locked voltage. The
lead-in's pump had been discharging vctrl since that edge (dn set, no reference edge: 62 mV at
ss_hot), so the carried ring state belonged to another vctrl: the ring ran at 1047 MHz for 5 ns
and its first count ended 130 ps early (ss_hot, first judged error -539 ps for a +300 ps
displacement). Fix: the whole state is carried from between the power-up edge and the next edge,
where the PFD has been idle since the power-up edge, and the lead-in's vctrl preset is lowered by
its start charge until vctrl at that time is within 0.3 mV of the locked voltage (two lead-in runs
at tt and ss_hot, three at ff_cold); the first divider edge then comes 4.000 ns after the start,
as the lead-in predicted.

### spe bench: the one-sided copy shared the bias of the charge copies
The copy that takes 7 ns one-sided pulses (vdum_error_mv) shared ge_bias and vpre with four charge
copies; its pulses moved their charges (fs_hot sample 1, 40 uA at 1.25 V: slope 150 uA, 4.7 times
the pump). Fix: the one-sided copy has a ge_bias of its own.

### Benches with mismatch: every device change draws new samples
ngspice draws each device's mismatch in netlist order from the run's seed, so adding or removing a
device (in a bench's deck or a block) gives every later device another draw: a sample of the
changed deck is not the same sample as before (duty bench, tt sample 1: 51.36 % before, 50.95 %
after a deck change that left the circuit the same without mismatch). Figures of two decks are
compared without mismatch, or over the whole set of samples.

### Loop settle run: lock read before the loop had settled
The settling run of CI's sign-off run of aedb28e (a step of 0.2 in N after 0.5 us, 4.0 us more)
read lock over its last 32 cycles while the phase error still fell with the R1 C1 tail of the
step: at ss_hot the mean error of those cycles lay 10.5 ps under that of the 32 cycles before
(tt -2.2, ff_cold -2.1 ps), with 81.4 ps read against 100. A first split, a 1.6 us settle run
from the locked vctrl with a 300 ps start, read 23.5 ps (tt) and 18.4 ps (ss_hot) of drift: a
phase start also leaves a tail (about 30 ps at 0.5 us, time constant 0.5 to 0.7 us). Fix: the
settle run starts at the final channel's locked vctrl with a 300 ps phase error and runs 2.5 us,
and fails unless its lock window's mean error lies within 10 ps of the window before; the
frequency step has a run of its own for the model's agreement (1.5 us after its step), beside it.

### Model bench: short ring runs are not settled
Against 100 ns runs at a fixed band and vctrl (ss_hot, bands 0 and 3), every short tuning run
reads low: ge_obuf's duty loop dips vtrim for about 30 ns after the start, and the frequency then
creeps up by 0.1% more from 50 to 100 ns (band 0 the most). The staircase runs read their 0.45 V
point, taken 8 ns after the start, 0.39% low but the later points less (K_vco up to 1.3% high).
Fix, in part: band chains at a fixed vctrl, each from its own start, so a band's three points
are read at about the same time after a start and their errors largely cancel in K_vco (within
1% at bands 0 and 3, the frequencies 0.06 to 0.44% low); settled frequencies need runs of 100 ns
or more.

### ge_vco: the filtered header alone doubled the band drift
Moving the ring current onto an RC-filtered fixed header and a 1:2 tuning mirror behind a
degenerated V-to-I took the control path from -77 to about -103 dBc/Hz at 1 MHz (.noise of the
header currents into a held vring), but band 1 at vctrl 0.85 V (tt) fell from 1082 MHz at -40 C to
898 MHz at 125 C, -17% against the former -11%: with gm R near 3 the V-to-I no longer rose with the
falling threshold, and the flat mirror of ib held the rest. Fix: a Widlar share in the fixed
reference, so that the ring current rises about 23% from -40 to 125 C.

### ge_vco: a Widlar beside the mirrors' own reference
A Widlar device eight times the ib diode (W/L = 2, both near strong inversion) rose only 14% from
-40 to 70 C, and the ring current 17 to 19% over the whole range. Fix: a dense ib diode
(W/L = 0.5) and a Widlar device of 256 times its W/L, near weak inversion.

### ge_vco: short xhigh_po resistors under the Widlar
With four 2 um xhigh_po resistors as the Widlar's degeneration, the transient's operating point at
125 C put their node at 3.9e7 V and the ring at 290 to 715 MHz (vring 0.84 V): the kit's
voltage coefficient makes the body resistance fall with voltage, so a second solution exists far
out and gmin stepping found it; the RC on the header's gate held the wrong current for the whole
run. Fix: high_po (no voltage coefficient) for every resistor that carries current.

### ge_seq: the band search would count a ring still starting
With ge_vco's filtered header, the sequencer went from the start to the DTC reset and the band
search within a few reference cycles of ge_bias's start. At that point the ring ran 58.6 % below
its settled frequency (tt, band 8, 0.85 V: 221.7 against 535.5 MHz 0.1 us after pd fell), and
the header's gate filter holds it there for tens of us. The search would have counted the ring
that far slow, and read K_vco on a ring still rising (not run: the benches start from the
operating point). The filter had been sized on an estimate
of the gate (19 pF, tau 10 us); the gate reads 9.8 pF (tau 6.4 us). Fix: a RING_WAIT state of
3072 reference cycles (61.4 us), counted from the clk_ref domain's reset, before the first band
search. That is 1.3 times the worst corner's bound on the settling to one K_vco count (47.0 us,
ss_hot; doc/ring_repair.md, section 5).

### spe bench: slope check failures at reltol 1e-3, and one draw repeated in every deck
Seven runs of CI's sign-off run of aedb28e (ff_cold samples 2, 4, 5, sf_cold samples 2 to 5)
failed the bench's 25% slope check with slopes 26 to 31% above the pump's current. Rerun of one
failing deck (sf_cold sample 3, code 0 at 0.80 to 1.05 V, five copies): at reltol 1e-3 the
zeros sat up to 13 ps and the slopes up to 18 points from a run at reltol 1e-5 and 10 ps steps
(the copy that failed: +31% at reltol 1e-3, +12.5% at reltol 1e-4; at reltol 1e-3 with 20 ps
steps the zeros were still 1.6 ps off, at reltol 1e-4 with 1 ns steps 0.2 ps): the Newton test's
0.85 mV on vctrl against its 0.3 mV steps, not the time step. The PFD's up - dn width follows
the source offset to 0.98 to 1.06 times. The charge through the pump's two switches (0-V probes
in a copy of the deck) gives the same slopes as the filter's nodes, so the reading is right;
what stays is the pump's own: its pulses deliver 8 to 17% more charge per ps of offset than its
DC current at these points (ge_cp, open, signoff/pending). Also, each deck of five copies drew
its mismatch from the sample's seed, so copy j of every deck was the same pump. Fix: reltol
1e-4; one copy a deck on a ge_bias of its own (a seed a deck, tried first, made each point
another chip: see "spe bench: each point drawn as another chip"); the slope is held to the icp table scaled by the pump's own ib (its bias diode's
current: between two ge_bias draws ib_cp differed by 10%, tt sample 1).

### spe bench: each point drawn as another chip
The spe bench's rework gave every charge deck (one pump, one point of icp and vctrl) a mismatch
seed of its own, from the sample's seed and the deck's name, to end the repeat of five draws in the
five-copy decks. A sample then held about 40 chips, and its figure was the worst of them: CI's run
of fcf5d81 read 81 to 131 ps at ss_hot, where zeros jumped by 50 to 100 ps between neighbouring
50 mV levels (ss_hot sample 1 at 40 uA: +30.6 ps at 1.00 V, +131.0 at 1.05, +19.3 at 1.10). Fix:
every charge deck on the sample's own seed; the decks hold the same devices in the same order, so
each point is the same draw, one chip over its range (tt samples 1 and 2: 34.1 and 43.3 ps).

### Sign-off fault on a row that fails without it
The planted ladder slip in the monitor (dcm_ladder_leg) read 2.82 points at tt against 1.20 without
it, but signoff judges a fault against its row, and the monitor row fails at sf_cold without any
fault (1.83 points): CI's run of fcf5d81 ended SIGNOFF FAIL on that fault alone. Fix: the fault
stays, listed as pending until the monitor's repair meets the row, and a fault on a row met at
every corner (vco_band_bit, band_overlap) takes the block-row place.

### osc bench: deadlock with one worker
The osc bench ran each vctrl's band groups as one job on a pool of WORKERS threads, and the
0.45 V job, submitted first, waited inside its worker for an event that only the 1.25 V job's
first run set: with one worker that job never started, and the bench hung (a stand-in run of
the former code with one worker was still waiting after 10 s). Fix: the main thread schedules
the runs (benches/osc.py, schedule): a run goes to a worker only once the band that bounds its
time step is measured, so no worker waits on another; tests/test_osc_schedule.py runs the order
with one, two and three workers on a stand-in job, with a guard against a hang.

### spe bench: a typed copy of ge_vco's input on vctrl
The spe bench loaded vctrl with a typed copy of ge_vco's input branch as it was before the
control path's repair (an LVT V-to-I of w=8 l=0.5, 4 um2 of gate); the repaired cell's V-to-I
XMV1 is w=80 l=2 (160 um2). The copy did not follow the cell, so the capacitance on vctrl that
the charges are read with missed ge_vco's gate: 449, 268 and 320 fF at 0.45, 0.85 and 1.25 V
(tt sample 1) against 1024, 606 and 603 fF with the cell. Fix: the decks take ge_vco_ctrl, the
cell's own control path, from the netlist (the bench fails without it), fed by ge_bias's ib_vco
output and placed after every other device so that the other mismatch draws stay; a run with
the whole ge_vco, its ring running into ge_obuf (--vco ring), reads the same load within 2 fF,
the zeros within 0.8 ps and the figure 34.33 against 34.26 ps, at 6.6 times the CPU. At tt the zeros moved by 0.4 ps at most (sample 1 34.12 ->
34.26 ps, sample 2 43.26 -> 43.02 ps) and vdum_error_mv 193.8 -> 177.8 mV (sample 1): the
copy's error had been small because the same wrong load sat in the deck and in the reading.

### Loop check run: lead-in runs on the critical path, and displaced edges near the threshold
The check run started from a lead-in run's whole state because ge_div's flops start from an
arbitrary state at DC: two to three lead-in runs of the whole transistor deck (about 189 s each)
before the alignment and main runs, 1,428, 1,203 and 1,921 s a check run at tt, ss_hot and
ff_cold (the longest, ff_cold's, ended the spec stage). Its +300 ps displacement also netted
-80 ps by edge 5, 20 ps from the 60 ps from which a correction is judged, because the edges after
the aligned one move with the crystal's start. Fix: ge_div starts from .ic on its flops' storage
nodes (qb, the first stages, the tails' precharged y, the output flop and the word latches) in the
state that the count ending at reference edge 0 has 9 clk edges before its end (20 then 20 at
N = 19.8), derived from the divider's logic (benches/loop.py, divider_preset), every flop's clock
low there; the PFD starts idle, the ring from RING_START with clk_out low. The first divider edge
comes after exactly 9 clk edges (8.6 to 9.0 ns) and the first count is whole; the reference is
displaced by 500 ps.

### Model: ge_vco's input left out of the loop's C2
The model's filter came from an .ac run of ge_lpf alone, and ge_jitter's loop from ge_lpf's design
values; ge_vco's V-to-I gate on vctrl (XMV1, 80/2) was in neither. An .ac run of the oscillator
decks' circuit (ge/vctrl_load.py, read at 1 MHz, flat within 1.1% from 0.1 to 10 MHz) reads
0.60, 0.42, 0.35, 0.31 and 0.29 pF at 0.45, 0.65, 0.85, 1.05 and 1.25 V at tt: 21 to 43% of C2.
Fix: the model bench measures it at those five vctrl at each corner, and C2 holds it at each
channel's locked vctrl (bw_mhz, pm_deg, the model's runs, the jitter's loop). At tt (model bench,
schematic): bw 0.716 to 1.390 became 0.702 to 1.331 MHz, pm_deg 55.7 became 52.8.

### vctrl_load: no operating point at fs_hot
The .ac deck's operating point holds the ring at its balance and clk_out near mid-rail, where the
loads' flops sit between states. At fs_hot, 0.65 V, Newton, both gmin steppings and source
stepping failed, and ngspice went on to a transient operating point (with the ring free to
oscillate, a moment of the oscillation) and ran for minutes. Fix: 10 GOhm on every node (rshunt,
1e-10 S, no capacitance), with which dynamic gmin stepping ends (C at 0.65 V: 422.87 fF, the same
as KLU's operating point without it; tt unchanged to 0.1 fF); a log that shows a transient
operating point fails the run.

### Jitter: the estimate's loop was not the chip's
ge/jitter.py ran the pump at the code nearest 20 uA (22 uA) with ge_lpf's design values and no
gate capacitance: a 1.82 MHz loop and 4.32 ps at tt. The logic's rule gives 10 uA at 810 MHz
(K_vco 308.5 MHz/V at the band search). Fix: the icp rule's code (the pump's .noise at that
code), K_vco of the band's segment at the lock's vctrl, the bench's R1, C1 and C2 with ge_vco's
input: 0.89 MHz, 56.6 deg, 5.99 ps at tt (estimate from the ISF and .noise).

### Plots: the committed phase-noise and tuning plots showed the rings before the repair
doc/plots/phase_noise_tt.png read 42.86 ps and doc/plots/tuning_tt.png showed the first ring.
The stand-alone estimate (python3 -m ge.jitter) takes its band's curve from the band search,
whose K_vco at tt (265.4 MHz/V, band 3) differs from the model bench's band chains (308.5):
the rule then gives 12 uA, not 10, and 5.49 ps, not the bench's 5.99. Fix: the phase-noise plot
is drawn by the model bench's own jitter run (python3 benches/model.py --plot
doc/plots/phase_noise_tt.png), and the tuning plot from band chains of all sixteen bands
(python3 -m ge.plots tuning --corner tt --out doc/plots/tuning_tt.png).

### dtc bench: windowed code decks part from the full sequence
To win back the time of reltol 1e-4 and 100 ps steps, each code of an INL deck was run alone in a
window started in the trough strobe, from the state that a settle run at code 64 left there (input
network, the strobe's RC delays and ge_bias held by .ic; everything else from the operating point
with the new code, which the open strobe loads into the latches), up to 4 ns past its crossing, all
codes in one ngspice run (`python3 benches/dtc.py --compare window`, tt, no mismatch). Against the
full-sequence deck at the same trim and solver the windows read up to 18.2 ps off (rms 7.1) at 0.3
V, trim 16, and 21.4 ps (rms 13.4) at 0.5 V, trim 139, against the 1 ps sought; the difference
steps by 8 ps (0.3 V) and 15 ps (0.5 V) where the previous code in accumulator order wraps from 127
to 7. Cause: the strobe is timed from the previous code's falling edge and at tt already closes
late: at 0.3 V and code 64, ref_dtc falls 11.3 ns after the crossing and the strobe is open from
4.2 ns after that to 1.1 ns before the next crossing, so the latches' switching and the previous
code's timing reach the decision (review C25 and C35, seen here at tt, not only at sf_cold); a
window from one settle state carries neither. At sf_cold, sample 1 (0.3 V, trim 147, code 64) no
window can start at all: ref_dtc falls 11.1 ns after the crossing, the strobe opens 5.5 ns later,
3.4 ns before the next crossing, and shuts only 1.0 ns after it, so the latches take the code while
its decision is made. (The windows' operating points also needed gmin stepping, 125 of 128, so a
window cost about 0.7 of a full cycle.) Fix: none in the bench: the INL decks stay full sequences
at every corner (benches/dtc.py WINDOWED_CORNERS is empty); the windowed decks and their check stay
for the DTC's rework, whose strobe is to be timed away from the decision.

### Loop bench: a band end read 5 ns after a staircase step
At a channel near 600 MHz at ss_hot the loop bench stopped in its characterisation ("measured
tuning points do not rise with vctrl"): the band search read each band's 1.25 V point as the
second step of a two-step staircase, 5 ns after the step, 3.9% low against a run from DC, and
the lock search's own point (a run from DC) then lay above it. Fix: each band end in its own run
from DC (vco_char.point, beside the others); a later measured point replaces the curve points
that it contradicts (with_points; a contradiction over 5% of the frequency is a fault and stops
the bench), and the band search's check and the lock search are one function (vco_char.vctrl_search).

### Loop bench: a pump current that the logic would not choose
The loop bench ran icp code 3 (18 uA) at every corner, where ge_icp's rule picks from K_vco
counted at vpre 0.65 and 1.05 V: 1.2 to 1.8 times the current the rule picks at tt, ss_hot and
ff_cold, so the bench's loop was wider than the chip's. Fix: the bench
reads its band at 0.65 and 1.05 V (single runs from DC), counts K_vco as ge_band does (clk_div at
modulus 16 over 256 reference cycles, 7.8125 MHz/V a count) and takes icp from
ge_model.icp_code_for at the band search's N: 52 counts and code 0 (10 uA) at tt, 37 and code 2
(15 uA) at ss_hot, 60 and code 0 at ff_cold (development runs at 990 MHz).

### Loop bench: the oscillator stand-in's 20 fF on vctrl
The settle and step runs' ge_vco shell put 20 fF on vctrl where ge_vco's V-to-I gate puts 0.35 to
0.38 pF at the lock point (21 to 28% of C2), and the model's C2 left it out. Fix: the shell
carries ge_vco's own control path on transistors (ge_vco_ctrl fed by ge_bias, the ring's
decoupling, a resistor for the ring's load at the lock point); the model's C2 adds ge_vco's input
capacitance from an .ac run (ge/vctrl_load.py), and the bench stops unless the shell's own .ac
agrees within 10% (0.382, 0.352 and 0.355 pF at tt, ss_hot and ff_cold, both within 0.01%).

### Loop bench: a lock frequency row that could not fail
freq_error_ppm read the settle run, which started at the final channel's locked vctrl found to
1e-4: with the pump held off it still read 23 ppm (tt) against its 100 ppm limit. Fix: one
settling run starts at the starting channel's vctrl (N 0.2 below, in phase) and counts the final
channel from its first cycle, so the row measures the loop's acquisition of a 1% step; the
frequency is read before the phase, so it is printed even when the loop has not locked. With the
pump held off (development option --pump-off: ge_cp's steering switches moved off vctrl in the
run's copy of the cells) a 1 us settling run at tt reads 10128.5 ppm.

### Loop bench: the model's frequency step one cycle late
The first settling run compared the model started at N = 19.6 with its step at cycle 0: the
model's accumulator fills its two-edge pipeline at its start, so its first 19.8 word acted one
cycle after the run's (first errors -8, 214, 537 ps in the run, -8, -2, 209 in the model at tt)
and model_error_pct read 3.44% against 1.97% aligned. Fix: the model's accumulator starts at the
final channel (N 19.8 from the first cycle, as the run's preloaded one) from the starting
channel's vctrl and the run's first measured error.

### Loop bench: ge_vco's .ac run stalls at ss_hot, 900 MHz
The loop bench's characterisation at 900 MHz at ss_hot (band 1, locked vctrl 1.094 V) passed its
band search, K_vco count and lock search, then held in ge/vctrl_load.py's .ac run of ge_vco's
input (ring, buffer and loads at their operating point): 7 minutes without an end the first time,
and stopped by the bench's 300 s time-out the second (the same run at 600, 700, 800 and 990 MHz,
and at 990 MHz at tt and ff_cold, takes seconds). Fix, in part: the bench runs that deck with a
time-out and fails there rather than holding. The deck ran on the sparse solver; its operating
point ends at 1.0940 V in 6 s and not at 1.0941 V (the bench's locked vctrl), so Newton's path,
not the circuit, was at fault. Fix: the deck runs on KLU, whose operating point ends there (band 1,
1.0941 V: 311 fF, the shell's 311 fF), and whose capacitances equal the sparse solver's to 0.01 fF
at 0.45 to 1.25 V, band 1, at the five corners (development runs of both solvers, 4 to 38 s a
corner); the 900 MHz characterisation at ss_hot ends in 105 s.

### A planted fault that reran a long row
vco_band_bit (the unit band capacitor's switch on band1, caught by band_overlap) made signoff rerun
the osc bench at all five corners in the faults stage, about 6 minutes of CI for one catch. Fix: the
fault left the configuration; logic_band_nearer (ge_band keeps the farther of its two neighbouring
bands: a comparison turned round) is caught by the logic bench's one run (1 failing case of 14,
test_band_search_600 choosing band 11 where 12 is nearer; 0 of 14 without it). The band_overlap row
now has no planted fault of its own.

### The fractional spur at ss_hot on the DTC's curve at the honest tolerance
With every DTC deck at reltol 1e-4, 100 ps steps and ge_bias feeding ib (the dtc bench's rework),
the model bench's code sweep at ss_hot reads an INL of 49.3 ps at trim 16, and the spur scan's
N = 12.96 (2.0 MHz from the integer channel, where the loop passes the INL almost unfiltered,
review R9) reads -29.8 dBc against -30; the former default-tolerance sweep had read -32.0 dBc
there. Cause: the DTC's INL (dtc_inl), not the solver; the sweep's error is now 3.3 ps at most.
Fix: none yet; fractional_spur is pending with dtc_inl until the DTC's rework.

### The bandwidth over corners with a fixed pump table (loop_bandwidth, review C3)
CI's sign-off run of f2f83c4 read loop_bandwidth 0.725 to 1.418 MHz at ss_hot and 0.703 to
1.401 at fs_hot against 0.7 to 1.4. Cause: the model's pump ran at a fixed 10 to 40 uA table
while R1 spread +-14 % and K_vco drifted 12 % (1.69:1 of the window's 2:1), the icp steps were
1.25:1 (2.11:1 in all), and at tt the rule wanted 8.3 to 10.6 uA under the table's 10 uA floor.
Finer steps alone (16 codes at 1.09:1 from 7 uA, pump fixed) still spanned 1.97:1 on the same
curves. Fix: ge_bias's ib_cp is V(13/36 VDD) over a resistor of R1's type (I_cp R1 held within
0.5 % over -40 to 125 C and the res corners at 1.8 V; the supply's part cancels in the K_vco
count, which spans VDD-fraction taps), the table is 10 to 27 units of ib_cp/10 in steps of 1.2
or less and the rule's constant centres the five corners: 0.862 to 1.265 MHz at tt and 0.777
to 1.284 at ss_hot in the model bench (doc/icp_rule.md).

### The pump bias's first pass device could not carry the current
The first V/R core of ge_bias had a pass pfet of w 2, l 4: its gate sat at the amplifier's low
rail (0.07 V at tt, 0.006 V at sf_cold), vx fell short of its tap (0.58 V against 0.65 at tt,
0.43 against 0.62 at sf_cold) and ib_cp read 8.4 uA at tt and 6.4 at sf_cold, so I_cp R1 fell
31 % from tt to sf_cold (.op at five corners). Cause: W/L 0.5 needs more than the 1.7 V supply
less the amplifier's lowest output to carry 9.5 uA at slow, cold corners. Fix: w 8, l 2 (W/L 4):
the gate sits at 0.31 (sf_cold) to 0.64 V (125 C), inside the amplifier's range, and vx within
2 to 8.5 mV of the tap.

### The oscillator deck's operating point stalled at sf_cold with the pump's V/R core
With ge_bias's core C as first built, the model bench at sf_cold held in ge/vctrl_load.py's
.ac deck (ge_bias, ge_vco, ge_obuf and their loads; no .nodeset) for over 7 minutes: at vctrl
1.05 V gmin stepping and source stepping both failed (a copy of the deck with a 100 s limit
reached 3 of its 5 points; the same deck with the former ge_bias ran all 5 in 43 s; resizing
the amplifier's mirror changed nothing). Cause: while the supply steps up from zero, the cores'
tails are off and the amplifier's output gx (and dc1) float but for gmin. Fix: two matched
weak pfets (w 0.42, l 20, gates at VSS: 0.37 to 0.79 uA) pull dc1 and gx up; being equal, they
cancel in the nfet mirror (I_cp R1 within 0.1 % of before, the amplifier's offset within 0.8
mV). The deck then ran all five points in 49 s at sf_cold, 8 to 30 s at tt, ss_hot and
ff_cold.

### Channels lost over temperature: the band picked cold does not hold hot (review C1)
With the band picked at -40 C and the chip at 125 C at the same vctrl, 40 of 401 channels fell
outside their band at tt and 62 at ss (review C1). Cause: the fast bands were 15 to 22 % apart, so
a channel could sit 8 to 11 % from its band's frequency at the search's 0.85 V, and the drift grew
with vctrl (band 1 at tt: -4.0, -8.7, -14.6 % at 0.45, 0.85, 1.25 V) because the Widlar share lifts
the fixed current 23 % over the range while the tuning current stays flat. Fix: a ring sized for
layout margin whose bank (15.5 fF unit) spans the corners with steps of 4.3 to 16.3 %, those
between the bands the channels use 5.3 to 12.5 %; the search stays at 0.85 V, where the drift plus
half a step and one count stays inside every band in both orders. The project row band_hold
measures it (osc.channels_lost, ge/osc_measure.py): 0 at tt and ss_hot (doc/ring_repair.md, section
7).

### The ring under wire estimates (review C2)
With 20 fF of wire on each ring node, 1 fF on each bank branch, 2 fF on each switch node and 20
fF on vring, the former ring ran band 0 at 1.25 V at 832 MHz at ss_hot (development run of one
band chain; 1090 MHz without them). Cause: its NMOS at L = 0.3 and a latch at 0.4 of the main
inverter left too little drive per unit of its own capacitance; scaling the widths alone can
reach no more than about 1.15 times. Fix: NMOS at L = 0.18 and 1.5 times the width (the same
gate area for flicker), the latch at 0.3, both headers at 1.8 times the current: 1328 MHz at
ss_hot with the estimates (signoff sim osc --corner ss_hot).

### A tuning current that rises with temperature is not in the kit's simulation
The V-to-I's resistor was tried in xhigh_po, whose kit model states tc1 = -2.5e-3/K, for a tuning
current that rises as the fixed one does. The tuning current moved by +1 to +7 % from -40 to 125
C (DC runs of ge_vco_ctrl with vring held at 1.35 V). Cause: the model's body resistor depends on
its own voltage, and ngspice drops a model's temperature coefficients for such a resistor: an
xhigh_po_2p85 of l = 3.8 read 2763, 2766 and 2750 Ohm at -40, 25 and 125 C. Fix: none in the
V-to-I (high_po kept); the bank's steps and the search's vctrl carry the drift. The gate filter's
xhigh_po (XRF) drifts the same way unseen (its tau would be about 17 % longer at -40 C).

### A larger Widlar share with a smaller tuning range lost channels at ss_hot
With no flat part, a Widlar at 256 times XMB0 (fixed current +32 % over temperature against +27 %)
and XRV at l = 2.2 (a tuning range about 20 % smaller), 5 channels were lost at ss_hot: 625 to 735
MHz, with the band picked cold. After heating, the band starts above the channel at 0.45 V (band 6
is 12.6 % faster there). This was a development run of the band hold on that netlist. Cause: the
slow bands run faster hot at low vctrl, and the smaller range left no room for that. Fix: the
former reference (0.42 ib flat and the 128-times Widlar) kept, with XRV at l = 1.5. That netlist
lost none, its least room 2.2 % at ss_hot.

### A finer bank left fout_low at ff_cold
A 13 fF unit with the fixed header at 1.98 times the former width gave band 15 at 0.45 V at 611.7
MHz at ff_cold (development run). Cause: the faster ring moves the whole ladder up; the bank's ratio
must cover both ends. Fix: a 15.5 fF unit and the header at 1.89 times: 527.8 MHz at ff_cold
(signoff sim osc --corner ff_cold), 1328 MHz at ss_hot.

### Duty at sf_cold with a ring sized for layout margin
With band 0 above 1250 MHz at 1.25 V at ss_hot, its floor at 0.45 V at sf_cold rose from about
1010 to 1170 to 1218 MHz. The duty bench runs that band at the frequency nearest 1000 MHz, so it
now runs it there. Sample 5 read 45.80 % against 47 %, with ge_obuf's trim at the bottom of its
range (0.101 V); the former ring's worst sample there read 47.84 %. Cause: the duty loop's trim
cannot reach this sample's offset (47.47 % with the trim at its rail on band 2 at 1032 MHz), and
the offset grows with frequency. Fix: none yet. The trim's range belongs to ge_obuf, and the
bench's choice of band is not this repair's; doc/ring_repair.md, section 7.7.

### ge_pfd of its own: L 0.3 gates on a fan-out of five
The first PFD of its own devices (L 0.3 um throughout) took 508 ps from ref to up at tt: its set
node drove the output stages, the reset's nor and a keeper, about 35 fF of L 0.3 gates, through two
stacked 2 um nfets. Fix: L 0.15 at W 1 to 6 um (still up to 14 times the kit cells' area), 167 ps
at tt.

### ge_pfd: a keeper that fought the set
The flop's x node was held low after a reset by an nfet pair gated by (c and y); at the clock's rise
y is still high, so the pair pulled x down until y fell, and x then recovered through a 0.5 um pfet
for a few hundred ps. A flop set long before the reset therefore cleared 2 to 6 ps later than one
set just before it: the charge near the zero rose 1.24 to 1.27 times the pump's current, and tt
sample 1 failed the spe bench's slope check. Fix: a half latch (x's own inverter on a weak nfet)
that is off while x is high, and 2 and 3 um pull-ups on x: 1.13 at tt.

### ge_pfd: dual rails that did not cross together
Feeding upb one stage earlier than up (from the first inverter) left upb's low pulse 46 ps wider
than up's high one, and the zero moved to +55 ps at sf_cold. Fix: the three- and two-inverter
chains tied by cross-coupled pairs, the two-inverter chain's first stage at fan-out 5.

### ge_pfd: flops that cleared at their clocks' falls (no frequency detection)
Each flop's set node was y = ~(x & c): XP5 pulled y high whenever the flop's clock was low, so a
set flop cleared at its own clock's fall as well as at the reset. dn lasted at most div's pulse
(two output periods, about 2 ns) and up at most ref's high half; with the divider more than about
2 ns ahead its dn pulse ended unanswered and ref's edge then pumped up until ref fell. The pfd
bench (div from ge_div's own driver) read 8 wrong points at each of the five corners: the
divider 2.5 to 10 ns ahead pumped up, 1.9 to 3.1 times I x t the wrong way, and 30 cycles with
the divider 2 % fast read -1.47 to -1.91 of the ideal tri-state PFD's charge (at tt +3.29 pC
where -2.11 pC is right). The model, made to follow that circuit, ran away whenever it was
released above its channel (five channels, +9 to +13.5 %, vctrl at the pump's top), and six of
the logic bench's 24 cases failed. The benches had passed because the loop bench starts in
lock, its check run moves the reference by 500 ps only and its frequency step starts the ring
slow, the spe bench reads the charge within 40 ps of the zero, and the model's PFD held its
state. Attempts, on the spe bench's copy without mismatch at 0.85 V against the flop before:
XP5 removed and y held by a weak cross-coupled keeper (w 0.42, L 1 each way) held the state but
fought both the set and the reset: ref to up +1.6 to 2.0 ps, both-on +5.5 to 6.8 ps and the
charge slope near the zero 0.03 to 0.07 of I_cp higher at the five corners (tt, code 0: 1.114
to 1.152). Fix: y = ~(x & (c | yk)) with yk = ~y from a kit-size inverter: XP5 in series with a
pfet gated by yk, so the clock keeps only a clear y high, and a keeper nfet gated by yk beside
XN4, through XN5, so a set y holds low until x falls at the reset and the reset meets no fight.
With XP5 and its series pfet at 1 um ref to up rose 4.2 to 7.5 ps (the node between them shared
its charge onto y at c's rise); at 0.42 um with XP5 next to y, +0.8 to 1.2 ps; the keeper nfet at
L 0.5 or 1 held the reset 1.2 to 2.8 ps longer (yk then falls later), so it stays at L 0.15. Now:
ref to up +0.8 to 1.2 ps, both-on +3.1 to 4.5 ps (189.5 ps at tt), zeros within 2.2 ps and
slopes within 0.011 of I_cp of the flop before; the pfd bench reads 0 wrong points at the five
corners and the row pfd_frequency guards it (planted fault pfd_clear_at_fall, the flop before).

### pfd bench: windows read past the run's end
The first five-corner run of the pfd bench exited at ss_hot with "sample times outside the
waveform": the run stopped 0.1 ns after the last window edge computed from the sources' edges,
while the windows are read from the edges at the PFD's inputs, which come a few hundred ps later
through the drivers (slowest at ss_hot). Fix: the run goes on 1 ns past the last window edge.

### ge_cp: the source switch barely on at sf_cold
The plain pfet_01v8 switch has |Vt| 0.95 V at sf_cold, -40 C: with its gate at 0 V it needed p 0.25
V over vctrl, the node p absorbed the leading up pulse (3.4 uA for each ps of extra width instead of
9.7) and the zero rose to +20 ps at 1.25 V. Fix: pfet_01v8_lvt at L 0.35 for both source switches
and the replica's: +7.8 ps there.

### ge_cp: A2's nfet mirror at the edge of triode
A2's nfet mirror ran at W/L 1 (Vov 0.4 V) so that its output device sat at the edge of triode when
vdum is 0.45 V: vdum stood 26 mV over vctrl at fs_hot and the zero there was -38.5 ps. Fix: W/L 4
(Vov 0.2 V): 6 mV and +6.3 ps.

### ge_cp: switched cascodes and make-before-break drivers
Two forms for switches whose crossing does not move with vctrl failed at 10 uA. Switches whose on
level is a bias (gates between vcp and VDD) work as their own cascodes, but their gate coupling
pulled p down 0.2 V, which came back at I/C_p in about 600 ps (zero -133 ps at tt). Make-before-
break drivers (cross-coupled nor and nand) at full swing lost the cancellation of each switch's
gate coupling by its partner's opposite edge: p fell 0.16 V at each turn-on (zero +45.7 ps, slope
1.40). Neither was kept; the steering pairs stay as they were, driven by the PFD's dual rails.

### ge_cp: the replica loop's margin after the source's resize
Twice the source's gate area on vbp (Mp at W/L 16 on 64 um2, its replica and vbp's diode with it)
lowered the vbp pole under the replica loop's crossing: a 20 mV step of vctrl (pump idle, code 0)
overshot by 32 % at tt and 23 % at sf_cold, against 17 and 9 % before the resize. Fix: the loop's
capacitor on rep 2 -> 3.2 pF: 14 % at tt, 8 to 13 % at sf_cold, ss_hot and fs_hot, 5 % at 40 uA.

### The duty bench judged bands outside 600 to 1000 MHz
The duty bench ran band 0 at 1000 MHz or at its end nearest it, and band 15 at 600 MHz or at its
end nearest it. On the ring sized for layout margin band 0 starts at 1090 to 1470 MHz at 0.45 V
and band 15 tops out at 436 to 576 MHz at 1.25 V (but at ff_cold), so both cases ran outside the
row's range, and sf_cold sample 5 read 45.80 % on band 0 at about 1190 MHz. Cause: the bench
took a band end beyond the target as the nearest point instead of a band that reaches the target.
Fix: each case runs on the extreme band that reaches its target at the corner (1000 MHz on the
fastest such band, 600 MHz on the slowest), planned from runs without mismatch, and a run counts
only within 1 % of its target; a sample whose band misses the target tunes the neighbouring band.

### Band ends read in one run with a vctrl step read the top low
The duty bench tuned a band with one run, vctrl stepped from 0.45 to 1.25 V and 4 ns to settle.
At ff_cold sample 4 it read band 4's and band 5's tops at 1232.6 and 1140.8 MHz, 9 to 10 % below
the osc bench's 1352.5 and 1265.5 MHz without mismatch, so the chord placed the duty run too high
and its secant step missed: the sample failed. Cause: the tuning path is still settling 4 ns after
the step. Fix: each end is a short run of its own from DC (band 4's top then read 1380.2 MHz), and
the duty runs take up to two secant steps, the second on the secant of the last two runs.

### Two implementations of the LMS: the model's figures on trims the chip cannot reach
model/analysis.py's calibrate said it mirrored ge_lms and did not: it stepped trim 0 to 255
against the register's ceiling of 191, had no dead zones (ge_lms: +-12 of 64 on ofs and trim),
no spread gate, no rail count and no range switch, and flagged cal_fail at trim 255, where
ge_lms counts four blocks at its rail, takes the other range, and four more. The spur,
lock-error and calibration-failure figures could therefore rest on trims and paths the chip
never takes, and the only check that the two agreed was a comment. ge_lms itself switched range
at whichever rail it met: at N < 18 with a full scale too short it tried range 1 (half scale),
which can only be shorter, and after cal_fail parked there at trim 191. Cause: the rule was
written twice, from one description, with nothing to compare them. Fix: one source
(model/lms_rule.py; rtl/ge_lms_pkg.sv generated from it), the model's LMS stepping ge_lms's
rule edge for edge (lms_rule.LmsRule, used by calibrate, and through it by spur_scan and
lock_scan), the range switch only where it helps (range 1 too short -> range 0, range 0 too
long -> range 1; else cal_fail, held at the rail), and tests/test_lms_paths.py, which runs the
RTL under Icarus and the rule on the same inputs and compares every output at every edge
(doc/lms_rule.md).

## Design failures: the logic's crossings and the accumulator's held word

### ge_ctrl: four flops a bit in the register crossings (review C13)
The configuration (57 bits, pclk to clk_ref) and status (69 bits, clk_ref to pclk) words crossed
through ge_sync_bus: a two-flop synchroniser on every bit, a third sample, and an output register
loaded when two samples agreed. That is four flops a bit, 504 of the logic's 1,064 flops (yosys with
read_slang on sky130_fd_sc_hd, tt: 3,608 cells, 42,851 um2). Cause: each bit was synchronised on its
own where the word needs one coherent transfer. Fix: a two-phase request/acknowledge handshake
(rtl/ge_handshake.sv): a source register written when a request is raised and held until its
acknowledge is back, two-flop synchronisers on req and ack only, one destination register a bit
loaded when the synchronised request toggles. 264 flops for both crossings; ge_ctrl 826 flops, 3,411
cells, 36,875 um2 (doc/logic_area.md). Writes now reach clk_ref in 2.5 to 7.5 clk_ref cycles and
status reaches pclk in 4 to 12 pclk cycles (about 3 to 4 before); the logic bench passes unchanged.
The source register stays: the APB registers change at any write and the status at any clk_ref edge.
A domain held in reset while the other runs is signalled in the running domain's own clock
(ref_hold_n), so no request from before the reset survives it and the status read-back shows the
reset state while the reference is stopped.

### ge_accum: the divider at modulus 20 after each release (review L21)
The accumulator's modulus word was cleared to 20 for as long as the accumulator was held and left it
only on the falling edge after its synchronised release, so after every band search the divider ran
three cycles at 20 whatever the channel (the logic bench's plant at N = 12.3: 16, 16, 20, 20, 20, 12,
...). The loop bench hid it by preloading the accumulator. Cause: one asynchronous reset served both
the domain's reset, where the clock may be stopped and fcw_int cannot be loaded, and the hold with the
clock running. Fix: the domain's reset (arst_n) alone clears the word to 20; while held the word is the
channel's integer part, launched on every falling edge, so the divider runs at the channel's rate up
to and from the release (16, 16, 12, 12, ...). A channel below 12, the sequencer's cleared channel
before its first start, keeps 20, inside ge_div's 8 to 31. The d_cosim wrapper's single reset stays
the domain's, so the decks that use it see the words they did.

### ge_watchdog: the reference toggle aliased with a pclk from the crystal
With pclk at 25 MHz from the reference's crystal, starved rose once and stayed: the DTC and the
clk_ref domain were held in reset and the loop never started; at 24.90 MHz the watchdog tripped and
the loop never locked (logic bench, the new pclk cases on the old RTL). Cause: the toggle changed
on every clk_ref edge, a 25 MHz square wave that pclk sampled at one phase for any pclk near 25/k
MHz. Fix: the toggle changes every 32 clk_ref edges (640 ns), counted by a divider on presetn
synchronised into clk_ref (not the domain's reset that starved holds, so returning edges release
it); the timeout, a count of pclk cycles, stays 100, sized at the fastest pclk (670 ns needed at
100 MHz); pclk is stated as 10 to 100 MHz, ref_lost 9.7 to 10.4 us after the last edge at 10 MHz.

### ge_lock: a ring short of the channel kept frequency lock
With the locked band's top 0.5 % under 990 MHz, FCOUNT read 128, freq_lock held and lol stayed 0,
while the model held lock with vctrl at 1.254 V. Causes: (1) the model clipped only the filter
capacitor's voltage at a cycle's start, so the ring ran above its top within the cycle; (2) the
window of 128 cycles with +-1 cannot see 0.5 %; (3) on a fractional channel no longer window sees
it either: once the ring is at its top the divider's edges park where the accumulator's word
changes and read the lower modulus more often than the fraction asks, so the divided clock counts
exactly f_ref while the output runs 0.5 % slow (model at N 19.8: 2,999 divider edges in 3,000
cycles; logic bench: the reference about 8 ns ahead, sign 1 in about four cycles of five). A check on cycle slips alone,
tried first, saw none in that case. Fix: the model's ring sees vctrl clipped to [v_low, v_high];
ge_lock ends a frequency lock on cycle slips (two within 4,096 cycles; the integer channel's case)
or on the sign's block sum beyond +-12 on one side for 128 blocks of 64 cycles in tracking (the
fractional channel's case), each only while the window count is within +-1, and flags lol with
STATUS.lol_fine.

### ge_seq: no band reaching the channel cycled without saying why
With every band 45 % slow the sequencer ran band search, acquire, time-out and restart forever and
only lol showed. Fix: ge_band marks a search that ends at the bank's end with that band still beyond
the channel at 0.85 V, and an acquire that times out after such a search sets STATUS.no_band
(cleared at frequency lock); the search still repeats.

## Design failures: ge_ctrl around the model bench's measured plant

### The measured plant lacked the bands that ge_ctrl drives
The first run of ge_ctrl around a plant of the walked bands (3 to 11 at tt, the model bench's
chains) stopped 608 ns after the start write with "band 0 not measured": ge_band's reset value is
band 0, on which the ring runs through the ring's wait, and its successive approximation visits
band 2 at 990 MHz and band 12 at 602 MHz at tt. Cause: the walk measures only the bands that the
channels' nearest-band rule needs. Fix: the model bench measures every band from 0 to the slowest
that ge_band's search may visit at the logic's channels (a trial within 1 % of the channel is
followed both ways), in the same chains (tt: bands 0 to 12, 13.09 CPU-minutes against 11.78).

### The pump's zero at the rule's code, not at ge_ctrl's
At tt the plant took the pump's zero at icp 2, the rule's code on the plant's curve (K_vco between
the taps), while ge_ctrl counted 41 (320 MHz/V) and drove icp 3: -7.02 against -5.56 ps at 0.96 V,
lock time 107.2 against 105.9 us. Cause: the plant's offset was fixed before the run. Fix: the
case follows the icp code and band that ge_ctrl drives each reference cycle, on zeros measured at
the codes either side of the rule's on every band that reaches the logic's two channels; a code
or band without a measured zero fails the case.

### Lock judged by the PFD's cycle-to-cycle error at the flag
The lock case first required every PFD error of the 256 cycles before STATUS.locked under a
tenth of an output period (101 ps, as the logic bench's LMS cases after the LMS has settled). At
ss_hot it failed at 116 ps: locked rises while the DTC's trim is still the reset 128, whose full
scale in range 1 is far from one period (the LMS later takes it to about 67), so each cycle's
error carries the DTC's gain error. Fix: the case judges lock by the mean PFD error (within a
tenth of a period) and the ring's slip (within one cycle in 256 reference cycles) before the flag,
and records the worst cycle's error (ss_hot 116.5 ps, mean 4.6 ps, slip -0.004 cycles).

### The model bench's spur scan at ff_cold and fs_hot (CI's run of commit 749d72a)

The model bench exited 1 at two corners, voiding every model row there. At ff_cold the LMS, which
now steps as ge_lms does, switched range at N = 19.66, 19.67 and 19.96 and had not parked when
the spur record began; at fs_hot a channel switched to range 1 while the spur's plant held only
range 0's code sweep ("no DTC edge at code 63, trim 128, rng 1"). Fix (commit ad8348c): every
spur channel runs on both ranges' curves, the scan settles for the LMS's worst path (64 blocks of
191 trims, four rail blocks, a range switch and the settled blocks: analysis.SETTLE_CYCLES), and a
scan or logic case that gives no figure prints no line for its row instead of ending the run.
Still open: at fs_hot, N = 12.5 (fraction 1/2: the DTC visits codes 63 and 127 only, where range
0's INL is 48.5 ps) walks the trim from 14 to 0, switches to range 1 and rails at 191, so ge_lms
raises cal_fail on a valid channel and the spur row has no figure there (signoff/pending,
fractional_spur).
