# The PFD of its own and the pump's switches: third attempt at static_phase_error

Schematic figures (no extraction). Every transient below is the spe bench's charge copy (ge_pfd,
ge_cp, ge_lpf, ge_vco_ctrl on vctrl, ge_bias feeding, ref and div through kit inv_2 drivers) at
reltol 1e-4, trtol 2, steps of 1 ns at most (the bench's settings); "nominal" is without mismatch,
"seed N" is signoff's sample N. Zeros are read at the PFD's inputs (ref0, div0) unless said.
Development runs used scripts under build/ (not committed) built on the bench's own deck.

## What was built

- ge_pfd: each flop is two static gates, x = ~(rst | c') held low by a weak half latch after a
  reset, and y = ~(x & (c | yk)) with yk = ~y, so a set flop holds until the reset whatever its
  clock does (the pfd bench; doc/failures.md); reset = nor(yu, yd). Each y feeds a dual-rail output: o through three
  inverters, ob through two, tied by cross-coupled pairs (a2/b1 and o/ob). Timing devices W 1 to 6
  um at L 0.15 (3.5 to 14 times the kit inv_1 devices' area). The sign latch is unchanged.
- ge_cp: source switches pfet_01v8_lvt W 4 L 0.35 (the plain pfet's |Vt| is 0.95 V at sf_cold,
  -40 C); source, sink and their replicas at W/L 16 and 4 (L 2 and 4) on twice the area; A2's
  nfet mirror at W/L 4 (was 1). The icp DAC lines are unchanged.
- spe bench: offsets at ref0/div0; codes 0 and 7 in 50 mV steps at every corner; both_on_ps in
  every sample; zero_nominal_ps from a pass without mismatch (code 0, 100 mV steps) on each
  corner's first sample; known-answer tests in tests/test_spe_edges.py.
- loop bench: pfd_start presets the new flops' x, xb and y.

## Sign-off runs (commit fa1e9cd, `signoff sim signoff/gilded_edge.toml spe --corner
tt,ss_hot,ff_cold,sf_cold,fs_hot --samples 5 -j 3`; 41.0 CPU-min (user and system),
14.4 min wall, the machine shared with two other workers)

| corner | static_phase_error_ps, samples 1 to 5 | both_on_ps | zero without mismatch, code 0 |
|---|---|---|---|
| tt | 6.08, 25.86, 32.08, 21.68, 12.67 | 181.7 to 188.5 | -9.5 to +13.3 ps |
| ss_hot | 5.59, 22.65, 42.81, 23.36, 14.90 | 230.2 to 239.0 | -16.7 to +9.4 ps |
| ff_cold | 11.85, 27.90, 31.96, 21.93, 17.12 | 143.5 to 148.6 | -14.2 to +16.4 ps |
| sf_cold | 17.62, 41.23, 23.14, 37.55, 14.17 | 217.7 to 226.6 | +6.8 to +25.0 ps |
| fs_hot | 21.25, 14.52, 38.26, 25.24, 22.16 | 199.8 to 206.8 | -23.4 to -12.3 ps |

All 25 within 60 ps (worst 42.81 ps, ss_hot sample 3); the slope check passed at every point. The
same run on commits 9955d46 (bleed reference twice too strong) and 4bbc06b (replica capacitor 2
pF) gave every figure within 1.0 and 0.6 ps of these (44.4 and
45.1 CPU-min). tt sample 1's extras: vdum_error_mv 171.2, sign threshold +6 ps, threshold minus
zero 12.08 ps at most, ofs step -1.53 to -2.04 ps a code, centre codes -7 to -3.
Before (CI's run of f2f83c4): tt 16.4 to 64.9, ss_hot 19.5 to 65.5, ff_cold 17.0 to 69.5, sf_cold
30.7 to 95.8, fs_hot 34.9 to 103.8, nine of 25 over 60.

Spread of the zero over the five samples at each point (sample standard deviation, five draws, so
itself uncertain by about a third): at 10 uA 9.0 to 15.7 ps at tt, 9.4 to 17.2 at ss_hot, 8.8 to
14.2 at ff_cold, 16.1 to 24.9 at sf_cold, 8.2 to 16.3 at fs_hot; codes 1 to 6 (0.85 V) 4.7 to
15.7; at 40 uA 4.3 to 10.9 ps.

Targets: the zero without mismatch at most 20 ps is met at tt, ss_hot and ff_cold and missed at
sf_cold (+25.0 ps, 0.45 V) and fs_hot (-23.4 ps, 0.75 V); sigma at most 12 ps is missed at 10 uA
at every corner (met at 40 uA but for sf_cold's 10.9 ps peak).

vdum_error_mv (tt sample 1, the one-sided copy): 171.2 mV; A2's output stage was not reworked.

CPU of the bench: tt sample 2 108.6 s of ngspice (`signoff sim ... --corner tt --samples 2 -j 2`,
40 charge decks) against 37.7 s at 0432d15 (12 charge decks; doc/runs.md section 10); tt sample
1 (with the extras and the pass without mismatch) 124 to 141 s against 73.7 s; the 25 samples
41.0 to 45.1 core-minutes (three runs) against CI's 25.6 and the allowance's 35. A charge deck costs 2.3 s, of which 1.3 s is reading
and expanding the netlist and models: points share no session today.

## Development runs: the PFD alone in the bench's copy (tt and sf_cold, code 0, vctrl 0.85 V)

| step | ref to up (tt, sf_cold) | both-on | zero, slope (charge slope / I_cp) | what it showed |
|---|---|---|---|---|
| the kit-cell PFD (main) | 505 ps | 250 to 492 ps | slope 1.19 near the zero, 1.08 at +-300 ps | |
| L 0.3 devices, fan-outs up to 5 | 508 ps (tt) | 550 to 590 ps | | L 0.3 gates load the set node with 35 fF: too slow |
| L 0.15, W 1 to 4 um | 182, 217 ps | 199 to 259 ps | +5.6, +9.3 ps | upb 18 ps after up |
| upb from a1 (one stage earlier than up) | 190 ps (sf_cold) | | +55 ps at sf_cold | upb's low pulse 46 ps wider than up's: the rails must cross together |
| cross-coupled rails, ob chain's first stage at fan-out 5 | 173, 210 ps | 163 to 218 ps | +15.7, +20.0 ps; with the final drivers at 3 and 6 um slope 1.24 at tt, 1.268 at tt seed 1 (fails the bench's 25 % check) | near the zero the leading pulse gained 2 to 8 ps over the lagging one: x drooped at the clock's rise (its keeper fought the set) and recovered through a 0.5 um pfet |
| keeper as a half latch on x, x's set-side pull-ups 2 and 3 um | 171, 201 ps | 198 to 265 ps | +10.9, +15.8 ps; slope 1.13 | |
| the same with the reset's devices at 2 um | 203 ps (sf_cold) | 191 to 217 ps at sf_cold | slope 1.26 at tt | the pump needs the longer pulse (its nodes p and n do not settle inside it) |
| K1/K2 at L 0.3 | 186 ps | | slope 1.25 | their gate load parted upb from up by 16 ps |
| final (ob's first stage n 0.6, p 2 um; reset at 2, 2, 4, 4 um) | 167 ps (tt) | 182 to 189 at tt, 218 to 227 at sf_cold | | upb's low pulse 10 ps wider than up's high one: the best slope (1.08) |

The target of 150 ps to each output and a both-on near 170 ps at sf_cold is not met (about 200 and
220 ps): with a shorter reset the charge near the zero rose 1.16 to 1.19 times the pump's current
(tt and sf_cold, nominal), so a sample's mismatch would fail the slope check.

## Development runs: the pump's switches (code 0, no mismatch unless said)

| attempt | result | kept |
|---|---|---|
| switches fed from a fixed node: each switch's on level a bias (gates swing vcp..VDD and 0..vcn), the switch working as its own cascode | at 10 uA the switch gate's coupling pulled p down 0.2 V, which recovered at I/C_p over about 600 ps: zero -133 ps, slope 0.06 (tt) | no |
| make-before-break drivers (cross-coupled nor for the pfets, nand for the nfets), full swing | the turn-on's gate coupling is no longer cancelled by the partner's edge: p fell from 0.94 to 0.78 V, zero +45.7 ps, slope 1.40 (tt) | no |
| transmission-gate switches on both sides (up and dn alike) | fs_hot 0.45 V -177 ps, tt 0.45 V -52 ps | no |
| crossing levels set by skewed final drivers (up rails low, dn rails high) | zeros moved by 2 to 7 ps, the wrong way at fs_hot | no |
| A2's nfet mirror W/L 1 -> 4: at vctrl 0.45 V its output device sat at the edge of triode | vdum over vctrl 26 -> 6 mV at fs_hot; zero there -38.5 -> +6.3 ps | yes |
| pfet switches lvt (L 0.35): the plain pfet (|Vt| 0.95 V at sf_cold) left p 0.25 V over vctrl and the leading up pulse gave 3.4 uA for each ps of extra width instead of 9.7 | sf_cold 1.25 V +19.7 -> +7.8 ps; fs_hot and ss_hot moved 5 to 15 ps negative | yes |
| source and sink W/L 32 and 8 -> 16 and 4 at L 2 and 4 (twice the area, a third less gm/I) | Mp against Mn at sf_cold 10 uA, nine draws: -6.3 to +10 % -> -5.0 to +6.0 % (3.4 % sigma) | yes |
| source, sink and replicas at four times the area again (Mp W 64 L 4) | current mismatch 3.4 -> 1.6 % sigma; zeros' spread 15.5 -> 14.4 ps, mean +13.6 -> +21.7 ps (sf_cold 0.85 V, nine draws) | no |
| sink switches W 4 L 0.3 (four times the area) | slope rose to 1.19 at sf_cold 0.45 V, zeros within 4 ps | no |
| both-on 160 ps at tt (reset devices 5, 5, 2.5 um) | slope 1.16 to 1.19 | no |

The zero's dependence on vctrl left at tt is +13.3 ps at 0.45 V to -9.5 at 1.0 V (nominal, 10 uA):
about 8 ps of it follows A2's own offset (vdum - vctrl +4.5 mV at 0.45 V, -3.5 mV at 1.25 V;
longer mirrors in A2 moved it by 0.5 mV only, so it sits in the input pair's Vds mismatch).

## The replica loop after the source's resize (development runs)

An idle pump (code 0, up = dn = 0) on ge_bias with vctrl stepped 0.85 -> 0.87 V by a source in 2
ns; the overshoot of rep - vctrl past its final value against the 20 mV step (reltol 1e-4, 2 ns
steps at most): main's pump 17 % at tt, 9 % at sf_cold; after the resize with the 2 pF capacitor
32 % and 23 %; with 3.2 pF 14 % at tt, 8 % at sf_cold, 8 % at ss_hot, 13 % at fs_hot, 5 % at tt
40 uA. 10 % settling 56 to 108 ns before, 88 to 160 ns now. A1's own offset leaves rep 6.4 mV
(tt) and 8.5 mV (sf_cold) under vctrl, against 8.8 and 11.3 mV before.

## Mismatch by source (sf_cold, 10 uA, 0.85 V, four draws, seeds 2, 4, 7, 9)

A copy of the kit's models_fet.spice with a per-instance factor on each device's mismatch term
(every draw kept; the unmodified copy reproduced seed 9's zero, +37.35 ps), one group switched off
at a time, before the source/sink resize: PFD 8.4 ps rms, switches 7.3, source, sink and their
replicas 9.9, A1 and A2 3.1, the DAC 1.0. The source/sink term scales with the both-on time (the
current mismatch flows for as long as both switches are on), the PFD's with its rails'
alignment as much as with their widths (the rails' zero alone: 5 ps rms).

## The lowest current at 0.8 times today's (development run)

On commit 9955d46's netlist (its bleed reference twice too strong, with ofs = 0 a few tens of nA
into vdum each way; the replica capacitor at 2 pF). The pump's ib cut to 0.8 times by a diode of 2.5 units beside its bias diode's ten (the bench's
copy otherwise unchanged; its slope check takes the pump's own ib), code 0 (about 8 uA), no
mismatch, vctrl 0.45, 0.65, 0.85, 1.05, 1.25 V:

| corner | zero (ps) | at 10 uA (sign-off pass) |
|---|---|---|
| tt | +12.2, -1.2, -12.0, -14.1, -13.1 | -9.5 to +13.3 |
| ss_hot | +6.8, -7.9, -17.9, -25.0, -25.7 | -16.7 to +9.4 |
| ff_cold | +15.3, +0.8, -12.3, -19.1, -15.7 | -14.2 to +16.4 |
| sf_cold | +26.7, +24.4, +13.5, +6.7, +8.8 | +6.8 to +25.0 |
| fs_hot | -24.1, -31.3, -31.3, -27.7, -19.3 | -23.4 to -12.3 |

Slopes 1.05 to 1.19 of the pump's current. The negative part grows about as 1/I (a charge of
about 0.2 fC a cycle: the p and n nodes' gaps at the steering pairs' crossings), the positive part
at 0.45 V (sf_cold) barely moves (a time: the PFD's rails). At 8 uA the zero without mismatch
leaves 20 ps at ss_hot, sf_cold and fs_hot.

## Solver check (commit 9955d46's netlist, no mismatch)

The bench's settings against reltol 1e-5 and 10 ps steps: tt code 0 0.45 V +13.27 / +13.18 ps,
1.25 V -8.07 / -7.43 ps; sf_cold code 0 0.45 V +25.02 / +24.22 ps; fs_hot code 0 0.85 V -22.30 /
-21.44 ps; tt code 7 0.85 V +1.02 / +0.90 ps. Slopes within 3.1 points (sf_cold 0.45 V 1.055 /
1.085). The spe bench's docstring now states these.

## What is left (third attempt)

- The zero without mismatch: within 20 ps at tt, ss_hot and ff_cold at 10 uA; sf_cold +25.0 ps
  (0.45 V) and fs_hot -23.4 ps (0.75 V) over; at 8 uA up to +26.7 and -31.3 ps. Cause: the
  steering pairs' switches still conduct only below p - |Vt| (pfets) and above n + Vt (nfets), and
  those levels move with vctrl and the corner, while the PFD's rails cross at mid-supply; each gap
  stores I x gap on p or n. Two forms that fix the crossing (switched cascodes, make-before-break
  drivers) failed at 10 uA on the gate coupling of the switches (table above). Next: low-swing
  switch drivers whose crossing sits at the switches' own level (a replica of p - |Vt| and n + Vt),
  with the switch gates' coupling cancelled by a complementary edge.
- Sigma at 10 uA: 8 to 25 ps (five samples a corner) against 12. Contributors at sf_cold (four
  draws): PFD 8.4 ps rms, switches 7.3, source and sink 9.9 before their resize (their current
  mismatch now 3.4 % sigma, which flows for the whole both-on time), A1 and A2 3.1. Four times
  that area again (Mp 256 um2) took the current mismatch to 1.6 % sigma but left the zeros' spread
  as it was (nine draws, sf_cold 0.85 V: 14.4 against 15.5 ps, the mean 8 ps higher), so the PFD
  and the switches now set it. Next: the PFD's rails and reset at larger area, and a shorter
  both-on once the pump's nodes settle faster.
- Both-on 148 to 246 ps over the corners (187 to 193 at tt; CI's sign-off run of commit 1aab716,
  with the flops that hold their state) against about 170; ref to up 173 ps at tt and 200 ps at
  sf_cold without mismatch (doc/runs.md section 14) against 150 (not met).
- A2 (vdum_error_mv 171.2 at tt, one-sided 7 ns pulses at 40 uA): not reworked.
- CPU: 41.0 to 45.1 core-minutes for the 25 samples against the allowance's 35 (doc/runs.md section 11);
  reading the netlist and models is 1.3 s of a charge deck's 2.3 s, so one session a sample (one
  read for all its points) would save about half (an estimate, not tried).

## The loop bench's check run at tt

`python3 benches/loop.py --run check --corner tt` (trap, KLU, default reltol, 20 ps maximum step;
pfd_start presets the new flops idle), on commit fa1e9cd's netlist: 7.2 min wall, 8.8 CPU-min
(user and system). It holds: every count equal to its word, count_errors 0, correction_errors 0,
4 edges judged lagging and 5 leading, power 4.106 mW. Errors at edges 0 to 9: -0, -409, -337,
-335, -321, -319, +556, +627, +598, +549 ps (doc/runs.md section 10 before: -0, -411, -333, -315,
-277, -248, +654, +735, +690, +601; 4.13 mW): each displaced edge is corrected by less than
before (charges -3.0 and +3.5 to +5.4 fC a cycle at code 0). The same run on commits 9955d46 and
4bbc06b: the same counts and judgements, errors within 3 ps (9.9 and 8.4 min wall, 12.0 and 10.4
CPU-min).
