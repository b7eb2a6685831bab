# gilded-edge: recorded long runs

## 1. Time of the whole transistor deck (design review R11)

The loop's whole deck holds every analog block and the logic's kit buffers on transistors (about
1,500 MOSFETs). These runs were timed on this machine (8 cores at 2.0 GHz) while other runs
shared it, so they are upper bounds of a quiet machine's times.

| run | corner | simulated | wall time | source |
|---|---|---|---|---|
| whole deck, alignment run (sine held, pump free) | tt | 48 ns | 13 min | loop bench, check run's alignment |
| whole deck, check run (old hold start) | tt | 290 ns | 34 min | loop bench, check run |
| settling deck (ring and divider as models), 100 ps step | tt | 100 ns | 78 s | loop bench, settle deck cut to 100 ns |
| make loop-timing (benches/loop.py --run timing), KLU | tt | 100 ns | 14.0 min (837 s) | whole deck from t = 0, the sine free-running; run beside a .ci/run in a clean clone (load about 16 on 8 cores), commit 87cace3 |
| the same | ss_hot | 100 ns | 12.3 min (740 s) | as above, run at the same time |

The first three rows ran on the sparse solver, the last two on KLU. From the KLU rows, the whole step
run (5.6 us) would take about 13 hours at tt and 11.5 hours at ss_hot on a machine so loaded
(loop.py prints whole_run_estimate_min = 781.5 and 690.2), far over 30 minutes a corner, so CI
uses the specification's two-run form and `make loop-whole` is the long run. It has not been run
to the end yet.

## 2. Solver: KLU against the sparse solver

Both runs of each pair were made side by side on this machine (8 cores, otherwise idle but for the
other runs of the table), by hand with ngspice 45 on decks that the loop bench wrote at tt.

| deck | simulated | sparse | KLU | what was compared |
|---|---|---|---|---|
| whole loop deck (check run), default reltol | 6 ns | 109.7 s | 40.1 s | 497 time points in both; the ring's edges parted because the PFD's flops took different states at DC (section 3) |
| the same, reltol 1e-4 | 6 ns | 136.0 s | 76.9 s | as above |
| ge_vco + ge_obuf + loads (band 2, osc deck) | 39 ns | 68.0 s | 46.7 s | 2,801 time points in both; the last eight clk_out edges agree within 0.4 ps |

Every transient deck of the project now sets `.option klu` (ge/spice.py, deck()); a .noise deck
must ask for the sparse solver.

## 3. The PFD's state at DC

In the whole deck with ref and div low, ge_pfd's two flops hold either state at DC: the sparse
solver's operating point left both low (the divider's power-up edge then set dn and vctrl fell
from 1.056 V to 0.994 V in 6 ns while the sine was held), KLU's left up set (vctrl rose 14 mV
until the divider's edge reset both). An initial condition on the flops' outputs did not hold
(the slave latch set up again at t = 0); the loop bench now sets each flop's slave latch
(benches/loop.py, PFD_START), and 5 ns of the settling deck then keep vctrl at its preset.

## 4. The sign-off run's times

`.ci/run` in a clean clone of commit f2f83c4 beside the project, with an empty HOME and CI=true,
took 52 minutes for `make test` (pytest 0.6 minutes, 530 passed; `signoff run`: the spec stage
46.5 minutes, the faults 5.5; SIGNOFF FAIL on one row not yet listed, fractional_spur at ss_hot,
since listed as pending; every other failure was on the pending list) on this machine's 8 cores
(AMD EPYC). Beside it ran, for its first 20 minutes, one development settling run (make
loop-all-codes, about 20 CPU-minutes) and the last characterisation runs of the loop bench's
rework.

This machine is not the one of the earlier records (8 cores of an Intel Xeon at 2.0 GHz): the
duty and dcm benches, unchanged but for nice, took 27 and 7 run-minutes here against 89 and 33
there, so most of the fall from 97 to 52 minutes is the machine, and the benches' own savings
(below and section 10) are read from their CPU, not from the total.

Each run's wall time is from its folder's first write to its last; CPU is what each bench logs of
its ngspice runs (dtc, model, spe, osc), else the sum over its ngspice and vvp processes sampled
every 2 s from 10 minutes into the run (a lower bound: the loop's and the model's runs that ended
in those 10 minutes are left out, and a process is read up to 2 s before its end). Block benches
ran under nice 10, the loop at normal priority.

| bench | runs | shortest | longest | all runs | started, ended (minutes into the spec stage) | CPU (core-minutes) | time-out a run |
|---|---|---|---|---|---|---|---|
| loop (tt, ss_hot, ff_cold) | 3 | 23.1 min | 26.1 min | 74 min | 0, 26.1 | 84 sampled (about 100 with the first 10 minutes' characterisation) | 110 min |
| model | 5 | 22.7 min | 24.8 min | 117 min | 0, 24.8 | 52.8 | 45 min |
| dtc | 25 | 2.0 min | 5.0 min | 101 min | 22.7, 37.4 | 101.5 | 30 min |
| logic | 1 | 2.0 min | | 2 min | 35.7, 37.7 | 6.1 sampled | 15 min |
| spe | 25 | 0.4 min | 2.3 min | 27 min | 36.1, 40.8 | 25.6 | 20 min |
| duty | 25 | 0.5 min | 3.9 min | 27 min | 39.1, 45.5 | 26.3 sampled | 20 min |
| osc | 5 | 2.3 min | 2.7 min | 13 min | 42.9, 45.9 | 12.7 | 40 min |
| dcm | 5 | 0.9 min | 2.0 min | 7 min | 43.4, 46.5 | 16.8 sampled | 20 min |
| faults (logic twice, dcm at five corners, model at tt) | | | | | after the spec stage, 5.5 min | | |

The loop runs (tt, ss_hot, ff_cold): characterisation 260, 264 and 292 s; check runs (alignment and
main run, no lead-in) 718, 625 and 794 s; settling runs (5.0 us) 1,194, 1,107 and 1,249 s, beside
the check runs. The model's runs share the first 25 minutes with the loop's under nice, two
ngspice runs each. The spec stage is CPU-bound: about 350 core-minutes in 46.5 minutes on 8 cores.

`.ci/run` in a clean clone of commit 5c90a40 (the final code; the commits after it change records,
plots and a Makefile comment), empty HOME, CI=true, with nothing else on the machine but the
`make plots` run for its first 16 minutes: 42 minutes for `make test` (pytest 0.4 minutes, 530
passed; the spec stage 36.8 minutes, the faults 5.1), SIGNOFF OPEN, every figure equal to the run
of f2f83c4 (values.csv compared). Each bench's wall time there:

| bench | runs | shortest | longest | all runs | started, ended (minutes into the spec stage) |
|---|---|---|---|---|---|
| loop | 3 | 13.6 min | 17.2 min | 47 min | 0, 17.2 |
| model | 5 | 13.6 min | 15.7 min | 72 min | 0, 15.7 |
| dtc | 25 | 1.9 min | 4.6 min | 93 min | 13.6, 27.3 |
| logic | 1 | 2.0 min | | 2 min | 25.3, 27.4 |
| spe | 25 | 0.5 min | 2.7 min | 28 min | 25.6, 31.0 |
| duty | 25 | 0.5 min | 3.8 min | 31 min | 29.1, 35.8 |
| osc | 5 | 2.1 min | 2.4 min | 11 min | 33.5, 36.1 |
| dcm | 5 | 0.8 min | 1.8 min | 6 min | 33.9, 36.8 |

After a review of the change (one copy of ge/vctrl_load.py's deck in the loop bench and one of
spice.read_wrdata in ge/dtc_char.py replaced by calls), `.ci/run` in a fresh clone of commit
0432d15 (empty HOME, CI=true, nothing else on the machine) took 44 minutes (the spec stage 38.2
minutes, the faults 5.7), SIGNOFF OPEN, exit 0, every figure equal to the run of 5c90a40
(values.csv compared).

### The run of commit a9701d8: the ring, the PFD and the pump current reworked (sections 12)

`.ci/run` in a fresh clone of commit a9701d8 (empty HOME, CI=true; beside it for its first 30
minutes the make targets tuning-plot and phase-noise, about 15 CPU-minutes, and the tail of a
development spe run): 56.7 minutes (the spec stage 50.2, the faults 5.8), pytest 575 passed,
SIGNOFF FAIL: every failed row was on the pending list, but two pending rows, fractional_spur and
loop_bandwidth, were met, and signoff fails a pending row under which nothing fails ("remove the
row"). The faults stage caught three of four planted faults (dcm_ladder_leg pending, as before).
Each bench's wall time from its folders, and its CPU where the bench logs it:

| bench | runs | shortest | longest | all runs | started, ended (minutes into the spec stage) | CPU (core-minutes) |
|---|---|---|---|---|---|---|
| loop | 3 | 14.5 min | 17.4 min | 48 min | 0, 17.4 | not sampled |
| model | 5 | 19.4 min | 22.8 min | 103 min | 0, 22.8 | 50.9 |
| dtc | 25 | 3.4 min | 6.7 min | 125 min | 14.5, 35.0 | 129.2 |
| logic | 1 | 2.7 min | | 3 min | 32.9, 35.6 | |
| spe | 25 | 1.7 min | 2.6 min | 53 min | 34.0, 42.9 | 50.8 |
| duty | 25 | 0.7 min | 5.8 min | 36 min | 40.6, 48.2 | not logged |
| osc | 5 | 2.2 min | 5.3 min | 17 min | 44.8, 50.2 | 20.6 (band_hold 7.7 of it) |
| dcm | 5 | 1.4 min | 2.1 min | 8 min | 45.7, 49.6 | not logged |

`.ci/run` in a fresh clone of commit f8458ea (the two met rows off the pending list, nothing else
changed but records; empty HOME, CI=true; beside it for its first 24 minutes `make plots`, a
loop bench run of three ngspice): 59.3 minutes (pytest 575 passed in 0.4 minutes, the spec stage
52.6, the faults 6.3), SIGNOFF OPEN, exit 0, every printed figure equal to the run of a9701d8.

Against the run of 0432d15 (38.2 minutes of spec stage): the spe bench doubled (25.6 to 50.8
core-minutes: the 50 mV grid at every corner for codes 0 and 7), the dtc bench grew from 101.5 to
129.2 (its decks carry ge_bias, which gained the pump's V/R core; the decks are otherwise
unchanged, and the machine was more loaded, up to 13 runnable processes on 8 cores), osc from 12.7
to 20.6 (band_hold and the wider ring's finer steps), duty from 31 to 36 run-minutes (the plan's
second runs). The critical chain is still the loop and model (0 to 23 minutes) and then the block
benches, which pack behind them.

### The runs of commits 749d72a and 3d7b9f6: one LMS and ge_ctrl around the measured plant (section 13)

`.ci/run` in a fresh clone of commit 749d72a (empty HOME, CI=true): 58.3 minutes, pytest passed,
SIGNOFF FAIL: the model bench exited 1 at ff_cold (the LMS had not parked before the spur record
at N = 19.66, 19.67 and 19.96, after a range switch) and at fs_hot (no DTC edge at code 63, trim
128, range 1: the spur's plant held range 0's curve only), which voided every model row at those
corners; every other figure was equal to the run of a9701d8. Commit ad8348c gave the spur
channels both ranges' curves and the LMS its worst path to park (analysis.SETTLE_CYCLES); the
project's own CI run of ad8348c (2813 s) then failed on fractional_spur alone, not printed at
fs_hot, where N = 12.5 ends in cal_fail under ge_lms's rule (signoff/pending). Commit 3d7b9f6
listed it.

`.ci/run` in a fresh clone of commit 3d7b9f6 (empty HOME, CI=true; beside it for its first 30
minutes one logic bench run under nice 19, about 5 CPU-minutes): 49.7 minutes (pytest 716 passed
in 0.7 minutes, the spec stage 43.4, the faults 5.5), SIGNOFF OPEN, exit 0. Every schematic
figure is equal to the run of a9701d8; the model's rows: spur -32.4 (tt), -32.6 (ss_hot), -33.9
(ff_cold), -39.2 dBc (sf_cold), none at fs_hot; lock_time_us 107.2, 102.1, 100.8, 100.8, 102.1;
cal_fail_flag 1 at each; lock_error 40.1 to 54.1 ps; bw 0.771 to 1.335 MHz; pm 52.99 deg least.

| bench | runs | shortest | longest | all runs | started, ended (minutes into the spec stage) | CPU (core-minutes) |
|---|---|---|---|---|---|---|
| loop | 3 | 11.5 min | 15.6 min | 41 min | 0, 15.6 | not sampled |
| model | 5 | 14.7 min | 18.4 min | 84 min | 0, 18.4 | 59.9 (ge_ctrl's two cases 0.23 to 0.30 of each corner's) |
| dtc | 25 | 2.1 min | 6.0 min | 107 min | 11.5, 29.7 | 107.4 |
| logic | 1 | 5.0 min | | 5 min | 27.9, 32.9 | |
| spe | 25 | 1.6 min | 2.4 min | 48 min | 28.7, 36.8 | 44.6 |
| duty | 25 | 0.5 min | 5.1 min | 33 min | 34.8, 41.7 | not logged |
| osc | 5 | 1.8 min | 4.6 min | 14 min | 38.7, 43.4 | 16.8 |
| dcm | 5 | 1.3 min | 1.6 min | 7 min | 39.5, 42.6 | not logged |

`.ci/run` in a fresh clone of commit bac7546 (one writer of the generated RTL, one reset of
ge_ctrl's cocotb benches, records; empty HOME, CI=true, nothing else on the machine): 51.5 minutes
(pytest 719 passed in 0.8 minutes, the spec stage 44.9, the faults 5.7), SIGNOFF OPEN, exit 0,
every figure in values.csv equal to the run of 3d7b9f6 (minimum and maximum of each row compared).

Against the run of a9701d8 the model bench grew from 50.9 to 59.9 core-minutes (the pump's zero
decks, 2.2 to 2.5 CPU-minutes a corner, and ge_ctrl's two cases) and the logic bench from 3 to 5
run-minutes (23 cases against 14); the spec stage fell from 50.2 to 43.4 minutes, most of it the
machine's load (the loop's runs took 11.5 to 15.6 minutes against 14.5 to 17.4, unchanged decks).

### The run of commit 1aab716: ge_pfd's flops hold their state (section 14)

`.ci/run` in a fresh clone of commit 1aab716 (empty HOME, CI=true, nothing else on the machine):
50 minutes (pytest 744 passed in 0.9 minutes, the spec stage 44.2, the faults 5.8), SIGNOFF OPEN,
exit 0. The osc, dtc, duty and dcm figures are equal to the run of 3d7b9f6; the rows whose benches
hold ge_pfd moved: lock 25.0 (tt), 39.0 (ss_hot), 28.9 ps (ff_cold); lock_freq 1.89, 1.51, 1.52
ppm; power 5.735 mW; model_error 2.23, 1.69, 2.39 %; lock_all_codes 39.9 to 53.3 ps; spur -32.4
(tt), -32.6 (ss_hot), -42.4 (ff_cold), -40.1 dBc (sf_cold), none at fs_hot (N = 12.5 ends in
cal_fail, as before); lock_time_us 106.0, 102.1, 100.8, 100.8, 102.1; pm 52.99 deg least; the spe
bench on new draws (ff_cold sample 4 not read, signoff/pending); pfd_frequency 0 at each corner.
The faults: pfd_clear_at_fall caught (8 wrong points at each corner), logic_band_nearer caught by 4
cases of 24 (test_release_above_channel among them), logic_lms_latency by 4, vco_gate_filter
(30.6 ps), dcm_ladder_leg still pending.

| bench | runs | shortest | longest | all runs | started, ended (minutes into the spec stage) | CPU (core-minutes) |
|---|---|---|---|---|---|---|
| loop | 3 | 12.1 min | 14.8 min | 41 min | 0, 14.8 | not logged |
| model | 5 | 15.0 min | 17.5 min | 84 min | 0, 17.5 | 57.8 |
| dtc | 25 | 2.0 min | 5.9 min | 103 min | 12.1, 29.2 | 104.9 |
| logic | 1 | 5.2 min | | 5 min | 27.0, 32.2 | |
| spe | 25 | 0.7 min | 2.7 min | 49 min | 27.9, 36.6 | 45.8 |
| duty | 25 | 0.5 min | 5.5 min | 35 min | 34.0, 41.8 | not logged |
| osc | 5 | 2.1 min | 5.7 min | 17 min | 38.4, 44.2 | 19.6 |
| pfd | 5 | 0.9 min | 1.7 min | 6 min | 41.3, 43.9 | 4.8 |
| dcm | 5 | 1.6 min | 2.2 min | 9 min | 39.4, 43.3 | not logged |

Times from each run folder's files (first to last write); CPU from each bench's own log where it
prints one (the loop, logic, duty and dcm benches do not).

The previous records: commit fcf5d81 97 minutes (the spec stage 85.5, the faults 11; loop 194
run-minutes, with two or three lead-in runs a check run and a separate step run; the block benches
460 run-minutes), commit aedb28e 98 minutes, commit 3fd7174 112 minutes, all on the Xeon machine.

## 5. The divider bench at every corner (design review L16)

`python3 benches/div.py CORNER --jobs 1` at each corner in turn, one ngspice run at a time
(schematic, no mismatch samples), while other runs shared the machine. Each case is one run: the
divider settles on the first word, the control script takes its last edge and launches every
word from the next one, and the bench checks that each word's source switched at its launch.
Each cell gives the miscounted cycles of the cycles checked; the top cases run at the bench's
TOP_GHZ for the corner (1.2 times the ring's highest frequency, 2.0 GHz at tt and ff_cold).

| corner | alternate_12_13, 600 MHz | random_12_13, 600 MHz | runs_15_16, 780 MHz | random_19_20, 990 MHz | constant_8, 1 GHz | constant_31, 1 GHz | top_random | top_8 | top cases, GHz | miscounts | power_mw (990 MHz) | wall time |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0 of 12 | 0 of 14 | 0 of 21 | 0 of 14 | 0 of 6 | 0 of 4 | 0 of 16 | 0 of 6 | 2.000 | 0 of 93 | 0.165 | 15.7 min |
| ss_hot | 0 of 12 | 0 of 14 | 0 of 21 | 0 of 14 | 0 of 6 | 0 of 4 | 0 of 16 | 0 of 6 | 1.310 | 0 of 93 | 0.155 | 12.3 min |
| ff_cold | 0 of 12 | 0 of 14 | 0 of 21 | 0 of 14 | 0 of 6 | 0 of 4 | 0 of 16 | 0 of 6 | 2.000 | 0 of 93 | 0.177 | 14.4 min |
| sf_cold | 0 of 12 | 0 of 14 | 0 of 21 | 0 of 14 | 0 of 6 | 0 of 4 | 15 of 16 | 0 of 6 | 1.670 | 15 of 93 | 0.137 | 12.9 min |
| fs_hot | 0 of 12 | 0 of 14 | 0 of 21 | 0 of 14 | 0 of 6 | 0 of 4 | 0 of 16 | 0 of 6 | 1.360 | 0 of 93 | 0.161 | 14.7 min |

tt, ss_hot, ff_cold and sf_cold ran on the bench of commit aa57acb. At fs_hot that bench stopped
at constant_8 ("2 div edges while settling"): the divider's power-up edge came at 0.72 ns and
its next edge 28 periods later, then every 8 periods, so the settling window of four 8-period
cycles held two edges. The settling window now holds one longest count more (32 periods,
benches/div.py, POWER_UP_PERIODS). With it the same case stopped again ("div edges outside
the input clock record"): its last div edge came after the run's last clock edge; the counts now use the div edges inside the clock record
(counted_edges), which leaves the other corners' edges as they were (their runs met no such
edge). The fs_hot row comes from the bench with both changes (commit a36b15b).

At sf_cold ge_div ignores its word at the top speeds: in top_random it counts 8 in every cycle,
from its power-up on, whatever the word (8 to 31), at 1.67 GHz and again at 1.392 GHz, the
ring's highest frequency there (the case alone, `one_case` of benches/div.py, 15 of 16 cycles
miscounted, the right one being a word of 8). At 1.0 GHz it counts 8 and 31 right. Its limit
at sf_cold lies between 1.0 and 1.39 GHz, and any count of its output above that limit there is
wrong. The cause is not analysed yet.

## 6. The loop bench started in lock (design review L1, L17, L20 to L23)

The loop bench was run outside signoff (`python3 benches/loop.py --corner C`, the same runs as in
sign-off; schematic, no mismatch samples; trap, KLU, default reltol, 20 ps maximum step with the ring
on transistors and 200 ps with the oscillator model) while other runs shared the machine. CPU time
is the user time of the whole bench, both runs included.

| corner | pump | lock (phase_error_ps, mean) | freq_error_ppm | model_error_pct | check run: count_errors, correction_errors (judged lagging, leading) | power_mw | CPU, wall |
|---|---|---|---|---|---|---|---|
| tt | 3-bit pump (commit 3fd7174) | 58.7 ps (51.7) | 1.94 | 0.73 | 0, 0 (4, 5) | 4.34 | 65 min, 39 min |
| tt | first pump | 36.8 ps (18.7), three-point tuning curve | 11.4 | 4.23 | 0, 2 (4, 5) | 4.13 | settling run 32 min CPU |
| ss_hot | first pump | 53.5 ps | 15.0 | 5.46 | 0, 2 (4, 5) | 3.28 | 52 min, 39 min |

The tt row of the first pump is from two runs: the settling run with the tuning curve of the band
search alone (before the locked vctrl was found on the transistor ring) and the check run with the
locked vctrl within 1e-4. At ss_hot the check run lowered its vctrl preset by the PFD start state's
charge (since withdrawn: doc/failures.md, "lowering vctrl by the PFD start state's charge"). With
the first pump the two wrong corrections come in lagging cycles (+305 and +202 ps at tt, -1.7 and
-0.5 fC), where vdum swings 15 to 38 mV about vctrl; with the 3-bit pump every judged cycle has the
right sign (-4.7 to -5.4 fC leading, +3.5 to +4.9 fC lagging at tt).

Where the settling run's time goes at tt (0.2 us of the settling deck, the same deck with options
changed, one run each, CPU time): default 88 s and 2,225 time points; trtol = 20 the same points and
time; reltol = 2e-3 74 s and 1,834 points, with the phase errors moved by up to 9 ps. The default
is kept. The settling run now starts 0.5 us before the step instead of 1.5 us (1.1 us less in all),
and leaves out the 16 kit buffers that feed only the modelled ring, divider and monitor.

In the sign-off run of commit 3fd7174 (section 4) the loop bench at ss_hot and ff_cold, with the
3-bit pump, gave these figures (read from the runs' waveforms, since the bench exited at the check
run): settling runs 81.4 ps (mean 70.8) and 8.6 ppm at ss_hot, 51.4 ps (mean 28.9) and 7.2 ppm at
ff_cold, model_error_pct 1.31 and 2.28 %; check runs with 0 miscounts and no wrong correction, but
1 and 0 judged lagging cycles: the PFD's start state raised vctrl by 9.8 mV at ss_hot and by 144 mV
at ff_cold, where the divider's power-up edge came late, so the divider ran 170 to 1,100 ps ahead
before the displaced edges (errors -467 to -492 ps after the +300 ps displacement at ss_hot, -877 to
-1,378 ps at ff_cold).

### The check run started from a lead-in run's state (commit afbeba3)

The check run now starts from the whole state of a lead-in run, taken 4 ns before the divider's
second edge, where the PFD has been idle since the power-up edge cleared its start state; the
lead-in's vctrl preset is lowered by its start charge until vctrl at that time is within 0.3 mV of
the locked voltage (benches/loop.py, Run.lead_in). Runs of `benches/loop.py`'s check run alone
(development script with the band, trim and locked vctrl of CI's run of 3fd7174; schematic, no
mismatch; trap, KLU, default reltol, 20 ps maximum step), while other runs shared the machine:

| corner | lead-in runs (vctrl at the carried time) | first divider edge | errors (ps) | judged lagging, leading | count_errors, correction_errors | power_mw | wall |
|---|---|---|---|---|---|---|---|
| tt | 2 (+10.46, +0.02 mV) | 4.000 ns | -246 -155 -146 -127 -123 394 427 377 317 | 4, 5 | 0, 0 | 4.35 | 36 min |
| ss_hot | 2 (+10.82, +0.01 mV) | 4.000 ns | -414 -347 -349 -346 -349 187 211 168 122 | 4, 5 | 0, 0 | 3.46 | 25 min |
| ff_cold | 3 (+112.41, +3.53, +0.09 mV) | 4.000 ns | -188 -89 -90 -36 -17 475 514 414 345 | 4, 3 | 0, 0 | 4.70 | 54 min |

The ring runs at 989.8 to 990.6 MHz over the first 40 ns at each corner (990 MHz locked); in the
check runs of 3fd7174 it ran at 992.9 MHz at tt, 10 mV of start charge above the locked vctrl. The
reference periods are the same in both (the DTC's edges), and differ from the divider's by up to
about 100 ps from cycle to cycle (signoff/pending, check_dtc_periods).

In the sign-off run of commit aedb28e (section 4), where the loop bench found its band, trim and
locked vctrl again at each corner, the three check runs gave the same errors to the picosecond, the
same judged cycles and the same power (4.35 mW at tt); the settling runs gave the figures of the
run of 3fd7174 (58.7, 81.4 and 51.4 ps; 1.9, 8.6 and 7.2 ppm; model_error_pct 0.73, 1.31 and
2.28 %), the settling run being unchanged.

## 7. The loop's settle and step runs with the repaired ring (design review L4, L17)

Development runs of the loop bench with ge_vco's repaired control path (branch ring-noise merged)
and the settle run split from the frequency step: `signoff sim signoff/gilded_edge.toml loop
--corner C` at tt, ss_hot and ff_cold side by side (schematic, no mismatch; trap, KLU, default
reltol, 20 ps maximum step with the ring on transistors, 200 ps with the oscillator model), with
the first split (settle run 1.6 us, step run 2.15 us); the machine's load was 9 to 14 (four other
workers' runs). Each bench found its own band, trim and locked vctrl (band 1 at tt, 0 at ss_hot, 3
at ff_cold; 488, 552 and 908 s).

| corner | check run: errors (ps) | judged lagging, leading | count_errors, correction_errors | power_mw | check run wall (main run) | model_error_pct over 1.5 us after the step (2.0 us) |
|---|---|---|---|---|---|---|
| tt | -238 -155 -152 -139 -140 373 410 363 300 | 4, 5 | 0, 0 | 4.13 | 35 min | 2.98 (2.62) |
| ss_hot | -406 -341 -346 -346 -352 182 210 174 135 | 4, 5 | 0, 0 | 3.60 | 22 min | 1.86 (1.66) |
| ff_cold | -189 -88 -86 -27 -2 498 549 455 383 | 4, 3 | 0, 0 | 4.58 | 24 min | 5.04 (4.42) |

The check runs' figures were read from their waveforms (the benches stopped at the 1.6 us settle
runs, whose lock windows had drifted by +23.5, +18.4 and +20.8 ps from the windows before: not
settled; doc/failures.md). The check runs needed two lead-ins at tt and ss_hot and three at
ff_cold, where the divider's power-up edge came at 26.8 ns and its start charge moved vctrl by
99.7 mV.

The settle runs of 2.5 us were then run alone (development script with each bench's logged band,
trim, curve and locked vctrl; the settings above), three side by side:

| corner | lock: phase_error_ps (mean) | freq_error_ppm | settle_drift_ps | start errors (ps) | wall |
|---|---|---|---|---|---|
| tt | 46.9 (39.2) | 3.34 | +3.9 | 292 293 383 | 30 min |
| ss_hot | 69.7 (58.9) | 4.39 | +3.9 | 301 142 244 | 27 min |
| ff_cold | 45.4 (24.1) | 5.50 | +1.9 | 308 343 411 | 33 min |

## 8. Block benches reworked for CI's time (development runs)

Each bench alone at sample 1 (one ngspice run at a time unless said; CPU is user time), while other
workers' runs loaded the machine:

| bench | change | before: CPU, wall | after: CPU, wall | figures |
|---|---|---|---|---|
| model (tt) | band chains at fixed vctrl (vco_char.chain); the DTC decks in a second thread | 17.1, 16.7 min | 13.3, 7.8 min | bw_mhz 0.7050 to 1.3668 -> 0.7020 to 1.3685, pm 55.5, spur -32.6 dBc, jitter 40.7 ps (ring before its repair) |
| model (ss_hot) | the same | 10.8, 12.7 min | 8.6, 7.0 min | bw_mhz 0.7212 to 1.4711 -> 0.7299 to 1.4572 |
| spe (tt) | one pump a deck with its own draw; reltol 1e-4, trtol 2, 1 ns steps; no warm-up cycle; ofs step from one pump's DC bleed | 3.40, 3.54 min | 2.07, 2.24 min | static_phase_error 42.6 -> 48.2 ps (new draws); without mismatch 32.7 -> 34.4 ps |
| spe (ss_hot) | the same (vctrl in 100 mV steps in that run; the bench keeps 50 mV) | 6.85, 7.49 min | 3.31, 3.49 min | 75.9 -> 70.3 ps (new draws) |
| spe (sf_cold, sample 2) | the same | 6.39, 6.80 min, slope check failed (18.03 against 14.16 uA) | 3.49, 4.93 min, passes | 104.9 ps |
| dtc (tt) | every deck at reltol 1e-4, steps of 100 ps at most, bypass, ge_bias feeding ib (branch ci-dtc2, not merged) | 5.8, 6.0 min | 13.3, 15.7 min | INL 43.1 -> 42.1 ps; code delays within 2.7 ps of reltol 1e-5 |
| duty (tt, samples 1 and 2) | the repaired ring | | 4.5 CPU-min for both | 50.67, 50.88 % |
| duty (sf_cold, samples 1 and 2) | the repaired ring (the planned vctrl misses band 0: one more run a sample) | | 6.8 CPU-min for both | 50.35, 51.28 % |
| model (tt) | the repaired ring, before the band chains | 15.9 min | 20.1 min | jitter 40.63 -> 4.333 ps; bw_mhz 0.6726 to 1.4637 (missed) |
| spe (tt, samples 1 and 2) | every charge deck on the sample's own seed, a sample one chip (commit 9d17c66; `signoff sim ... spe --corner tt --samples 2 -j 2`, the machine otherwise idle but for a faults run) | | | static_phase_error 34.12, 43.26 ps; vdum_error 193.8 to 219.5 mV |
| spe (ss_hot, samples 1 and 2) | the same, vctrl in 50 mV steps | | | static_phase_error 39.61, 46.39 ps; vdum_error 167.8 to 186.4 mV |
| spe (ff_cold, samples 1 and 2) | the same | | | static_phase_error 42.87, 41.40 ps (the slope check passes; CI's run of fcf5d81 failed it at both) |
| spe (sf_cold, samples 1 and 2) | the same, vctrl in 50 mV steps | | | static_phase_error 62.67 and 96.21 ps (missed); the slope check passes |
| spe (fs_hot, samples 1 and 2) | the same | | | static_phase_error 80.26 (sample 1, missed) and 37.93 ps |
| logic | the sequencer's 3,072-cycle wait for the ring's current | 3.1 min | 5.3 min | 14 cases, 0 failures; lock from start 2,421 -> 5,676 cycles |

## 9. The planted faults (commit 9d17c66)

`signoff run signoff/gilded_edge.toml --only faults` in a clean clone of commit 9d17c66 (empty
HOME): each fault's own run, its row alone on a patched copy, read as follows. The run's clean
baseline (`--only =spec`, every row on the unpatched copy, two runs at a time) was stopped in its
first loop runs, so this run gave no verdict; the unpatched rows are those of CI's run of fcf5d81
(band_overlap 26.8 to 60.7 %, jitter 4.32 ps, logic_bench 0 failures, monitor 1.07 to 1.83 points).

| fault | row | with the fault | without (CI's run of fcf5d81) |
|---|---|---|---|
| logic_lms_latency | logic_bench | 3 failing cases | 0 |
| dcm_ladder_leg | monitor | 2.79 to 2.87 points at the five corners | 1.07 to 1.83 (fails at sf_cold: the fault is listed as pending) |
| vco_gate_filter | jitter | 19.84 ps at tt | 4.32 ps |
| vco_band_bit | band_overlap | -102.4 (ss_hot) to -10.8 % | 26.8 to 60.7 % |

`make lock` in a clean clone of commit ace6c64 (empty HOME, the machine otherwise idle) took 32.9
minutes wall and 68.6 CPU-minutes (peak 1.3 GB) and printed the sign-off run's tt figures to the
last digit (46.8904 ps, 3.33717 ppm, 0 and 0 of 4 + 5 judged, 4.13032 mW, 2.97613 %); its
build/plots/lock_typical.png is byte for byte doc/plots/lock_typical.png.

## 10. The loop bench reworked for CI's time and for the loop the chip runs (development runs)

Runs of the reworked benches before they were merged, on the schematic without mismatch unless a
sample is named, while up to five workers' runs shared the machine's 8 cores (load 6 to 11), so wall
times are upper bounds. CPU is user time.

### The check run from a divider preset (design review C15, C21)

The check run no longer runs lead-in runs: ge_div starts from .ic lines on its flops' storage nodes
(qb, the first stages, the tails' precharged y, the output flop and the word latches) in the state
that the count ending at reference edge 0 has 9 clk edges before its end (12 for a count of 19),
derived from the divider's logic (benches/loop.py, preset_words, divider_point, divider_start; 22
known-answer tests in tests/test_loop_check.py); the PFD starts idle and the ring from RING_START
with clk_out low. The reference is displaced by 500 ps (it was 300). `python3 benches/loop.py --run
check --corner C` with the characterisation read from a file (trap, KLU, default reltol, 20 ps
maximum step); each corner was run twice with figures equal to the picosecond:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| band; trim, rng; locked vctrl | 1; 129, 1; 0.73871 V | 0; 61, 1; 0.83639 V | 3; 8, 0; 0.81976 V |
| first divider edge (predicted) | 8.754 ns (8.873) | 8.989 ns (8.967) | 8.604 ns (8.808) |
| clk edges before it | 9 | 9 | 9 |
| errors, edges 0 to 9 (ps) | -0 -411 -333 -315 -277 -248 654 735 690 601 | 1 -579 -517 -512 -493 -477 439 508 485 438 | -1 -347 -267 -260 -184 -131 742 847 743 625 |
| counts | every count equal to its word (20 20 19 20 20 20 20 19 20 20) | the same | the same |
| count_errors, correction_errors; judged lagging, leading | 0, 0; 4, 5 | 0, 0; 4, 5 | 0, 0; 4, 5 |
| power_mw | 4.13 | 3.60 | 4.59 |
| alignment and main run, wall; CPU | about 11 to 12 min; 10.3 and 12.0 min | 11.4 min; 10.0 min | 15.0 min; 13.6 min |
| the same before (with 2 to 3 lead-ins; section 4) | 1,428 s | 1,203 s | 1,921 s |

The smallest judged error is -131 ps (ff_cold, edge 5), 71 ps past the 60 ps threshold; with
+-300 ps the smallest had been 20 ps past it. A run at 960 MHz, tt (a count of 19, preset 12
edges before its end) gave its first divider edge after 12 clk edges, 0 and 0, 4 and 5 judged,
4.49 mW.

### One settling run with the frequency step at its start (design review C15, C18, C20, C22, C34)

The settle and step runs became one settling run: the loop locked at N = 19.6 (its vctrl, in
phase) counts N = 19.8 from its first cycle and runs 5.0 us; the pump current is the rule's code on
K_vco counted as ge_band counts it; the ring's stand-in carries ge_vco's control path on
transistors (its .ac capacitance on vctrl within 0.01 % of ge/vctrl_load.py's: 0.382, 0.352 and
0.355 pF at tt, ss_hot and ff_cold). `python3 benches/loop.py --run settle --corner C` with the
characterisation read from a file (trap, KLU, default reltol, 200 ps maximum step with the
oscillator model), three runs side by side:

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| characterisation (`--run characterise`), wall; CPU | 3.5; 5.7 min | 3.6; 5.8 min | 4.3; 6.3 min |
| icp code (rule) | 0 (10 uA) | 2 (15 uA) | 0 (10 uA) |
| 6 us runs: settled after the first edge (32-cycle mean within 10 ps of the window before, to the end) | 3.18 us | 3.90 us | 2.40 us |
| 6 us runs, wall; CPU | 32.0; 24.4 min | 29.1; 21.3 min | 34.6; 27.0 min |
| 5.0 us runs: phase_error_ps (mean) | 40.1 (32.0) | 69.7 (59.4) | 31.7 (12.0) |
| freq_error_ppm; model_error_pct; drift | 2.14; 1.97 %; -0.28 ps | 0.45; 1.81 %; -1.36 ps | 1.06; 4.34 %; -3.11 ps |
| first three errors, run / model (ps) | -8/-8, 214/195, 537/398 | -4/-4, 57/199, 378/401 | 8/8, 271/211, 592/410 |
| 5.0 us runs, wall; CPU | 16.9; 16.8 min | 15.9; 15.8 min | 19.3; 19.1 min |

Stopped at 4.0 us, ss_hot drifted -8.8 ps, so the run is 5.0 us. One 5.0 us run costs 16 to 19
CPU-minutes a corner against 25 to 30 for each of the former settle and step runs. With the pump
held off (`--pump-off`, tt, 1.0 us) freq_error_ppm reads 10,128.5. The characterisation alone at
ss_hot (`--run characterise --channel F`) ran at 600 (band 4, icp 1), 700 (band 2, icp 1), 800
(band 1, icp 1), 990 and 1000 MHz (band 0, icp 2), 1.9 to 3.8 minutes each; at 900 MHz it first stopped in
ge_vco's .ac run (the sparse solver's operating point at 1.0941 V did not end); with that deck on
KLU (ge/vctrl_load.py) it ran at 900 MHz too (band 1, icp 2, vctrl 1.0941 V, ge_vco's input 311 fF,
the shell's 311 fF; 105 s wall).

### The DTC bench at reltol 1e-4 with ge_bias in every deck (design review C16, L7, L12)

`signoff sim signoff/gilded_edge.toml dtc --corner C --samples 2 -j 1`; every deck at reltol 1e-4,
100 ps maximum step, ge_bias feeding ib (the INL decks fed ib from a DC source before):

| run | range_ns | inl_ps | CPU, wall a sample |
|---|---|---|---|
| tt, no mismatch, before (reltol 1e-3, 200 ps, DC-source ib, with the 0.4 V figures) | 2.181 | 48.3 (0.5 V 48.30, 0.3 V 39.99) | 2.86, 1.52 min |
| tt, no mismatch, after | 2.189 | 30.02 (27.45, 30.02) | 4.98, 2.60 min |
| tt samples 1, 2 | 2.176, 2.220 | 41.83, 29.49 | 5.93, 6.05 min CPU |
| ss_hot samples 1, 2 | 2.939, 3.033 | 40.08, 45.36 | 6.42, 5.99 |
| ff_cold samples 1, 2 | 1.862, 1.888 | 44.89, 32.15 | 4.97, 4.95 |
| sf_cold samples 1, 2 | 1.293, 1.418 | 213.1, 177.8 | 6.76, 6.41 |
| fs_hot samples 1, 2 | 2.881, 2.955 | not measured (no trim gives 600 MHz at 0.3 V) | 2.39, 2.43 |

The solver's error (`python3 benches/dtc.py --compare solver --corner tt`, 0.3 V, trim 16, the
full code sequence, against reltol 1e-4 at 100 ps): reltol 1e-5 moves the code delays by 3.31 ps
at most (1.56 rms; INL 29.93 against 30.02 ps); a 50 ps step by 3.89 ps (INL 29.97); a 200 ps step
by 8.61 ps (INL 24.66), so the bench keeps 100 ps. Windowed decks (`--compare window`) part from the
full sequence by up to 18.2 ps (0.3 V) and 21.4 ps (0.5 V) at tt and cannot start at sf_cold, where
the trough strobe is still open at the crossing: every INL deck stays a full sequence (dtc_windows
in signoff/pending). The 0.4 V figures (`make dtc-extras`): tt least full scale 1.1265 ns, largest
trim step 0.609 % (the carry 127 to 128), INL at the 1 ns trim 19.54 ps; ss_hot sample 1 1.438 ns,
1.096 %, 26.39 ps.

### The model at the loop the chip runs (design review C4, C5, C14, C19)

`signoff sim signoff/gilded_edge.toml model --corner C` (schematic, default reltol): ge_vco's
input capacitance (ge/vctrl_load.py: tt 595, 422, 349, 311, 291 fF at 0.45, 0.65, 0.85, 1.05,
1.25 V) in C2 at each channel's locked vctrl; lock_error_ps the worst |error| over 512 cycles after
the LMS has settled, over nine channels from 612 to 994 MHz that each walk all 128 codes, on the
measured code sweeps of both ranges, with the pump's offset and the sign flop's threshold at 0 (not
measured yet: model_pump_offset).

| corner | bw_mhz | pm_deg | spur_dbc | cal_fail_flag | lock_error_ps | CPU, wall |
|---|---|---|---|---|---|---|
| tt, before | 0.7163 to 1.3897 | 55.72 | -32.71 | 1 | | 6.97, 3.9 min |
| tt | 0.7017 to 1.3308 | 52.76 | -32.55 | 1 | 72.79 | 7.95, 4.9 min |
| ss_hot | 0.7251 to 1.4177 | 49.67 | -32.04 | 1 | 81.50 | 6.88, 3.9 min |
| ff_cold | 0.7440 to 1.3388 | 52.89 | -40.61 | 1 | 39.78 | 4.99, 2.8 min |
| sf_cold | 0.8269 to 1.3974 | 51.82 | -36.50 | 1 | 82.45 | 6.95, 3.6 min |
| fs_hot | 0.7029 to 1.4006 | 50.60 | -32.99 | 1 | 68.86 | 5.07, 2.9 min |

The jitter estimate (ISF and .noise) at tt, at the rule's icp code 0 (10 uA, from the band search's
K_vco of 308.5 MHz/V), K_vco at lock 296.2 MHz/V and C2 1.379 + 0.351 pF (f_c 0.889 MHz, 56.6 deg):
5.99 ps, against 4.32 ps at 22 uA and a chord K before. The channel 830.859375 MHz (N = 16 + 79/128)
visits every code once in 128 cycles; the model reads 31.1, 75.5, 28.2, 44.4 and 42.3 ps there at
tt, ss_hot, ff_cold, sf_cold and fs_hot.

### Block benches (design review C4, C15, C17)

| run | figures | CPU, wall |
|---|---|---|
| spe tt samples 1, 2, before (typed copy of the former ge_vco input on vctrl) | 34.12, 43.26 ps | 77.6 and 50.5 s CPU |
| spe tt samples 1, 2, after (ge_vco_ctrl from the netlist; one-sided, bleed and sign decks on tt's first sample only) | 34.26, 43.02 ps; vctrl's load 1024, 606, 603 fF at 0.45, 0.85, 1.25 V against 449, 268, 320 fF with the copy | 73.7 and 37.7 s CPU |
| spe tt sample 1 with the whole ge_vco ring running (`--vco ring`) | 34.33 ps; load within 2 fF, zeros within 0.8 ps of ge_vco_ctrl's | 523 s CPU (6.6 times) |
| spe sample 1 extras (`make spe-extras`) | ss_hot 39.53 ps, vdum 157.2 mV, centring ofs -18 to -5; ff_cold 43.02, 187.2, -5 to 7; sf_cold 62.94, 167.1, 0 to 17; fs_hot 80.61, 167.0, -27 to -5; ofs step 1.43 to 3.36 ps a code | 70 to 197 s CPU a corner |
| osc tt, two workers and one (the scheduler rework) | fmin 301, fmax 1381 MHz, overlap 49.16 %, the same with one worker | 174 s CPU (two), 143 s (one) |
| logic bench with the fault logic_band_nearer applied to a copy | 1 failing case of 14 (test_band_search_600 chose band 11, the nearest is 12); 0 of 14 without it | 168 and 164 s CPU |

### The settling run at a channel that walks every DTC code (design review C19)

`make loop-all-codes` (benches/loop.py --run settle --corner ss_hot --channel 830.859375, commit
d113805; schematic, no mismatch; trap, KLU, default reltol, 200 ps maximum step with the
oscillator model), run under nice beside CI's sign-off run of commit f2f83c4 (section 4), 2.7
minutes of characterisation and 1,014 s for the 5.0 us run: N 16.4172 to 16.6172 (16 + 79/128, so
the DTC's code walks all 128 values once in 128 cycles), band 1, K_vco counted 257.8 MHz/V, icp code
1 (12 uA), trim 107 rng 1; the loop settled 4.20 us after its first edge.

| figure | transistor settling run | the model's lock scan at that channel (model.lock_error_ps's statistic) |
|---|---|---|
| phase_error_ps (worst of the last 32 cycles) | 74.3 ps (mean 55.9, drift -2.0 ps) | 75.5 ps |
| freq_error_ppm | 3.57 | |
| model_error_pct | 1.22 % | |

## 11. CI's budget

Like a power budget: each bench's core-minutes in CI's sign-off run of commit f2f83c4 (section 4;
this machine, 8 cores, AMD EPYC) and its allowance at the end of the specification, when the DTC is
drawn and extracted, the logic goes through its flow and the monitor reads crossing duty. The
allowances sum to 645 core-minutes, 81 minutes on 8 cores if the work packs, plus 9 minutes of
faults: 90 minutes against the 90 this project allows itself and CI's 120. The specification aims
at 30 minutes (ci_time in signoff/pending). Each change records what it spent against its line. The second column gives CI's run of commit a9701d8
(section 4), with f2f83c4's in brackets; the sum is about 410 core-minutes there, the spec stage 50.2
minutes.

| bench | today (core-minutes) | allowance | what the allowance has to cover |
|---|---|---|---|
| loop (three corners) | about 100 | 130 | the extracted DTC in every run (about 1.3 times the settling run's points a cycle, an estimate) |
| dtc (25 samples) | 129.2 (101.5 at f2f83c4) | 250 | the extracted DTC at reltol 1e-4 (about 2.9 times today's CPU by a scheduler model), won back in part by windowed decks once the strobe sets one state a cycle (dtc_windows) |
| model (five corners) | 50.9 (52.8); 59.9 at 3d7b9f6 with the pump's zero decks and ge_ctrl's two cases (section 4) | 70 | the DTC's code sweeps on the extracted netlist; the logic around the measured plant |
| duty (25 samples) | 26 | 30 | unchanged |
| spe (25 samples) | 50.8 (25.6): over its allowance (spe_cpu) | 35 | the PFD's rework with 50 mV steps at every corner; one ngspice session a sample could halve it (an estimate) |
| pfd (five corners) | 4.6 (section 14, development run) | 5 | unchanged: the PFD's frequency detection, no mismatch |
| osc (five corners) | 20.6 (12.7) | 25 | band_hold: the temperature swept inside the bench at tt and ss_hot |
| dcm (five corners) | 17 | 50 | the monitor's swapped readings at four points a corner and a comparator-offset deck; the full grid as a make target |
| logic | 6; 5 run-minutes at 3d7b9f6 (23 cases) | 10 | the duty monitor's controller and more cases |
| flow | | 40 | the logic's OpenROAD run at its slow and fast corners (about 15 minutes, mostly one thread) |
| sum | about 355 | 645 | |
| faults (minutes) | 5.5, before pfd_clear_at_fall (five pfd runs of about 1 minute) | 9 | a fault a row, aimed at short rows |

Savings of this rework, per corner of the loop and per sample of the block benches, from their
own CPU (sections 4, 8 and 10): the loop's check run without lead-ins 10 to 14 CPU-minutes against
about 20 to 32 wall-minutes with two or three lead-in runs; one settling run of 16 to 19 CPU-minutes
against a settle and a step run of 25 to 30 each; the dtc bench's 0.4 V figures out of CI (22 % of
a sample) against the honest tolerance's 1.74 times (tt, no mismatch: 4.98 against 2.86
CPU-minutes a sample); the spe bench's one-sided, bleed and sign decks on tt's first sample only;
the fault vco_band_bit (five osc runs, about 6 minutes of the faults stage) replaced by a logic
fault (one run of about 3 minutes).

## 12. The ring over temperature, a PFD of its own and the pump current (development runs)

Design review C1 to C3, C6 and C7. Each block was reworked on its own branch and its benches run
there; the merged design was then run as below before CI. Schematic throughout. The full records:
doc/ring_repair.md section 7 (ring and duty), doc/pfd_repair.md (PFD and pump switches: the third
attempt at static_phase_error), doc/icp_rule.md (pump current and bandwidth rule).

### The ring (ge_vco) and band_hold

`signoff sim signoff/gilded_edge.toml osc --corner C` on the redesigned ring (20 fF wire a ring node,
estimates on the bank branches, switch nodes and vring; bank unit 15.5 fF; trap, KLU, ngspice's
default reltol, 50 steps a cycle):

| corner | fmin (MHz) | fmax (MHz) | least overlap (%) | ge_vco (mW) | channels_lost | wall / CPU (min) |
|---|---|---|---|---|---|---|
| tt | 422.4 | 1633 | 58.38 | 2.24 | 0 | 3.1 / 5.6 |
| ss_hot | 346.0 | 1328 | 40.77 | 2.05 | 0 | 2.4 / 4.3 |
| ff_cold | 527.8 | 1951 | 68.51 | 2.51 | | 1.3 / 2.0 |
| sf_cold | 359.2 | 1648 | 62.65 | 3.32 | | 1.0 / 1.6 |
| fs_hot | 405.9 | 1355 | 57.96 | 2.20 | | 1.2 / 1.9 |

fout_high at ss_hot is 1328 MHz with the wire estimates, 33 % over 1000 and 6.2 % over the 1250 MHz
that 25 % of margin asks; fout_low at ff_cold 527.8 MHz. The band hold alone (decks of the corner at
-40 and 125 C) took 230 CPU-seconds at tt and 156 at ss_hot. On the former ring the same measurement
lost 10 channels at tt (860 to 870 MHz on band 3, 960 to 990 on band 2; review C1 found 40 of 401
in 1 MHz steps).

### The duty bench at 600 and 1000 MHz

`signoff sim signoff/gilded_edge.toml duty --corner C -j 1` (five samples; commit 7d6b693 of the
duty bench's rework): each case on the extreme band that reaches its frequency at the corner, each
run within 1 % of it: tt 50.65 to 51.34 %, ss_hot 50.50 to 51.42, ff_cold 50.69 to 51.31, sf_cold
47.96 to 51.69 (sample 5 on band 2 at 1000.1 MHz, ge_obuf's trim at 0.140 V), fs_hot 50.36 to
51.16; 2.4 to 5.1 wall-minutes and 4.4 to 7.7 CPU-minutes a corner. Before, the fastest band's run
sat at its floor above 1000 MHz on the redesigned ring and read 45.80 % at sf_cold sample 5 (about
1190 MHz).

### The PFD and the pump (static_phase_error, third attempt)

On the PFD's branch (commit fa1e9cd, the pump at the former 10 to 40 uA table), `signoff sim
signoff/gilded_edge.toml spe --corner tt,ss_hot,ff_cold,sf_cold,fs_hot --samples 5 -j 3`
(reltol 1e-4, trtol 2, 1 ns steps; 41.0 CPU-minutes, 14.4 wall): static_phase_error 6.1 to 32.1 ps
(tt), 5.6 to 42.8 (ss_hot), 11.9 to 32.0 (ff_cold), 14.2 to 41.2 (sf_cold), 14.5 to 38.3 (fs_hot),
all 25 under 60; both-on 144 to 239 ps. On the merged design (the pump's lowest code at ge_bias's
V/R ib_cp: 7.4 to 7.7 uA at ss_hot), `signoff sim signoff/gilded_edge.toml spe --corner
ss_hot,fs_hot,sf_cold -j 3` at commit 070a637: ss_hot 6.9 to 72.1 ps (sample 1: code 0
at vctrl 1.25 V, -72.1 ps; the zero moves from -6.7 to -72.1 ps over 0.45 to 1.25 V at that code),
fs_hot 15.3 to 60.9, sf_cold 10.2 to 53.7: two of 15 over 60. The steering switches' crossing
levels still move with vctrl (three forms tried, doc/pfd_repair.md), and the error grows as 1/I.

### The pump current and the bandwidth rule (loop_bandwidth)

On the pump current's branch, `signoff sim signoff/gilded_edge.toml model --corner C` (one corner at
a time, 5.8 to 8.1 CPU-minutes each; the former ring): bw 0.8616 to 1.2642 MHz (tt), 0.7761 to
1.2847 (ss_hot), 0.8292 to 1.2817 (ff_cold), 0.8545 to 1.3088 (sf_cold), 0.7914 to 1.2240 (fs_hot);
phase margin 51.65 deg at least; fractional_spur -33.47 dBc at ss_hot. On a trial merge of the branches at tt (commit 52e5c46, below)
(`signoff sim ... model --corner tt`): bw 0.8272 to 1.2681 MHz, pm 53.87 deg, spur -38.76 dBc,
lock_error 32.6 ps, jitter 5.08 ps (estimate from ISF and .noise).

### The loop on the merged design

`python3 benches/loop.py --corner tt` on a trial merge of the three branches part way through their
work (commit 52e5c46, not on main: its cells differ from main's only in ge_cp's replica-loop
capacitor, 2 pF there and 3.2 pF on main, and in comments), and before the loop bench took the
pump's currents from ge_bias at the corner: phase_error 23.7 ps (mean
15.5), freq_error 1.69 ppm, model_error 1.82 %, power 5.73 mW (4.07 before the ring's and the
bias's rework), check run 0 count and 0 correction errors with 4 lagging and 5 leading judged;
check run 362 s, settling run 541 s (wall, beside the helpers' runs). The characterisation on the
final loop bench at ss_hot, 990 MHz (`--run characterise`): ib_cp 7.545 uA, vpre taps 0.6156,
0.8049, 0.9942 V, K_vco counted at the taps 265.6 MHz/V (chord 282.8), icp code 4 (12.83 uA).

## 13. One LMS, ge_ctrl around the measured plant, the watchdog and loss of lock (development runs)

Runs made while ge_lms and the model's LMS became one rule (doc/lms_rule.md), the model bench came
to run ge_ctrl around the plant it measures (doc/model_logic.md), and the logic gained its divided
watchdog toggle, finer loss of lock, new cases (doc/logic_cases.md) and handshake crossings
(doc/logic_area.md). Each line names its commit; the model bench's figures are model figures on
the plant measured on the schematic at the corner, the logic bench's come from the RTL in Icarus
around the sampled model on its typed-in plant. CPU from each bench's own log or /usr/bin/time.

| run | commit | figures | CPU, wall |
|---|---|---|---|
| logic bench (`python3 benches/logic.py`) | fe575c7 (before) | 14 cases, 0 failures | 124 s, 2.1 min |
| logic bench, the one-direction range switch | 9a5346e | 14 cases, 0 failures; trim 191 from cycle 63,496, cal_fail 262 cycles later | 121 s, 2.0 min |
| tests/test_lms_paths.py | 9a5346e | 21 passed; fails with LMS_THRESHOLD 11, RAIL_BLOCKS 3, MIN_SPREAD 15 or a ceiling of 190 in the model only, and against the former ge_lms | 4 s |
| logic bench, handshake crossings and the held modulus | e561388 | 14 cases, 0 failures; lock cycles, bands, trims and gain errors equal to fe575c7's | 2.2 CPU-min |
| make logic-area | fe575c7 / e561388 | 3,608 cells, 1,064 flops, 42,851 um2 / 3,411 cells, 826 flops, 36,875 um2 (synthesis only, sky130_fd_sc_hd tt) | seconds |
| logic bench, watchdog, loss of lock, new cases | 183fc42 | 23 cases, 0 failures, 0 unknown outputs | 320 s, 5.3 min |
| fault logic_lms_latency / logic_band_nearer on it | 183fc42 | 4 / 3 cases failing (caught) | 328 / 305 s |
| model bench, ge_ctrl around the measured plant, five corners one at a time | 63c73dc | lock_time_us 100.8 to 105.9, cal_fail_flag 1 at each; spur -30.7 (fs_hot) to -38.3 dBc; lock_error 38.0 to 55.9 ps; bw 0.771 to 1.335 MHz; pm 52.99 deg least; jitter 5.139 ps (tt) | 59.8 CPU-min in all; 5.6 to 8.0 min a corner; the logic's two cases 0.26 to 0.36 CPU-min a corner |
| model bench at ff_cold (`signoff sim signoff/gilded_edge.toml model --corner ff_cold`), spur channels on both ranges' curves and analysis.SETTLE_CYCLES | ad8348c | spur -33.865 dBc; bw 0.7711 to 1.3346 MHz; pm 53.832 deg; lock_error 50.2 ps; lock_time_us 100.82; cal_fail_flag 1 (in CI's run of 749d72a this corner exited 1: the LMS had not parked before the spur record at N = 19.66, 19.67, 19.96, after a range switch) | 11.9 CPU-min, 6.8 min |
| model bench at fs_hot, the same command | ad8348c | spur not printed: N 12.5 (fraction 1/2, codes 63 and 127 only) walks the trim from 14 to 0 in range 0, switches to range 1 and rails at 191, cal_fail on a valid channel (signoff/pending, fractional_spur); bw 0.8434 to 1.2356 MHz; pm 53.04 deg; lock_error 46.68 ps; lock_time_us 102.14; cal_fail_flag 1 (in CI's run of 749d72a this corner exited 1: no DTC edge at code 63, trim 128, rng 1, the spur plant then holding range 0 only) | not recorded |

## 14. The PFD's frequency detection (development runs)

Runs made while ge_pfd's flops came to hold their set state until the reset (doc/failures.md, "ge_pfd:
flops that cleared at their clocks' falls"; review C38). Schematic throughout; the pfd and spe
benches at their own settings (reltol 1e-4, trtol 2, 1 ns steps at most), the loop and model benches
as in sign-off. "Before" is ge_pfd of commit c0cc430, run from a worktree of that commit or, for the
pfd bench, of commit aec82d3 (the bench on that flop); "after" is commit e920c10's flop. Up to
nine runs shared the machine's 8 cores.

| run | figures | CPU |
|---|---|---|
| pfd bench, before (`signoff sim signoff/gilded_edge.toml pfd --corner tt,ss_hot,ff_cold,sf_cold,fs_hot -j 2`) | wrong_points 8 at each corner: the divider 2.5 to 10 ns ahead pumps up (ratios -1.9 to -3.1), 1 ns ahead pumps down; 30 cycles 2 % fast -1.47 (ff_cold) to -1.91 (ss_hot) of the ideal charge (tt +3.29 pC against -2.11 pC) | about 1 CPU-minute a corner |
| pfd bench, after (the same command, -j 1) | wrong_points 0 at each corner; leads 1 to 10 ns 0.94 to 1.03 of I x t; lags after the leads 0.11 to 1.91 (pump_long_pulses in signoff/pending); 30 cycles 2 % fast 0.956 (ff_cold) to 0.983 (ss_hot), tt 0.969 (-2.046 pC) | 46 to 67 s a corner |
| pfd bench at tt, reltol 1e-5 and 0.1 ns steps | ratios within 0.003 of the bench's settings (sweep 0.163 to 1.412, run 0.969) | 130 s |
| pfd bench at tt, lags alone (+1, +2.5, +5, +8 ns, no leads before them; the keeper-only flop of the first attempt) | 1.00, 1.02, 1.09, 1.20 | 9 s |
| pfd bench at tt on a copy with tests/faults/pfd_clear_at_fall.patch | wrong_points 8 (as before) | about 1 CPU-minute |
| spe copy without mismatch at 0.85 V, codes 0 and 7, five corners (ref to up, div to dn, both-on, zero, slope) | after against before: ref to up 173.1 / 172.3 ps (tt), 200.3 / 199.1 (sf_cold), 226.0 / 225.0 (ss_hot), 132.2 / 131.1 (ff_cold), 196.9 / 196.0 (fs_hot); both-on 189.5 / 185.7, 226.7 / 222.2, 240.2 / 235.9, 149.6 / 146.5, 208.7 / 204.8 ps; zeros within 2.2 ps (code 0 at tt -8.01 / -8.58 ps); slopes within 0.011 of I_cp | seconds a point |
| spe bench, before, 25 samples (`signoff sim ... spe --corner tt,ss_hot,ff_cold,sf_cold,fs_hot --samples 5 -j 3`, worktree of c0cc430) | CI's figures of commit 3d7b9f6 to the digit: tt 4.4 to 47.4 ps, ss_hot 6.9 to 72.1, ff_cold 8.2 to 35.0, sf_cold 10.2 to 53.7, fs_hot 15.3 to 60.9; zero without mismatch 13.1, 21.9, 15.8, 24.4, 23.4 ps | 57.9 CPU-minutes |
| spe bench, after, the same command (new draws: ge_pfd has six devices more) | tt 12.2 to 33.5 ps, ss_hot 14.5 to 54.3, ff_cold 12.4 to 33.0 (samples 1, 2, 3, 5), sf_cold 24.6 to 52.2, fs_hot 14.3 to 46.1; ff_cold sample 4 exits on the slope check (15.11 uA of 12.03 at code 0, 0.65 V); zero without mismatch 13.1, 18.6, 16.3, 24.5, 21.8 ps (tt, ss_hot, ff_cold, sf_cold, fs_hot); both-on 147.6 to 245.5 ps | 54.7 CPU-minutes (24 samples) |
| the point that exits, ff_cold sample 4, code 0 at 0.60 and 0.65 V, after and before on the same draw (the flop before with six unconnected devices in the new ones' places) | 14.89 / 14.94 uA at 0.60 V; both exit at 0.65 V (15.08 / 15.10 uA against 12.03) | seconds |
| loop bench's check run at tt on the flop before (`python3 benches/loop.py --run check --corner tt`, worktree of c0cc430) | errors -0, -409, -328, -314, -284, -266, +626, +716, +703, +669 ps, charges equal to 0.1 fC, count and correction errors 0, power 5.73424 mW | about 15 minutes wall |
| loop bench at tt (`signoff sim ... loop --corner tt`) | phase_error 24.98 ps, freq_error 1.89 ppm, count and correction errors 0 (4 lagging and 5 leading judged; errors 0, -409, -328, -314, -284, -265, +626, +716, +704, +670 ps), power 5.735 mW, model_error 2.23 % (CI's run of 3d7b9f6: 24.79, 1.66, 0, 0, 5.734, 2.25) | about 16 minutes wall |
| model bench at tt (`signoff sim ... model --corner tt`) | spur -32.42 dBc, lock_error 39.94 ps, lock_time 105.99 us, cal_fail 1, bw 0.825 to 1.271 MHz, pm 53.85 deg, jitter 5.139 ps (CI's run of 3d7b9f6: -32.4, 40.1, 107.2, 1, 5.14) | |
| pytest (`python3 -m pytest -q tests`), after | 744 passed, among them tests/test_model_release.py (the loop released 3 ns behind on the band above and below, N 12.5 to 19.8, 2000 cycles) | about 1 minute |
| logic bench (`python3 benches/logic.py`), model of commit e5a4fbf (its flops clearing at their clocks' falls) | 24 cases, six failing, listed as misses: release_above_channel (+10.6 %, vctrl 1.257 V, 5058 cycles after the release), band_search_1000, integer_channel, loss_of_lock_small_integer (N 20.0, band 5, +12.3 %), lms_fraction_0p5 (+12.9 %), ctrl_overrides (+13.5 %) | 5.6 minutes |
| logic bench, after | 24 cases, 0 failures, 0 unknown outputs; release_above_channel locks 649 cycles after the release (band 6, 961.7 MHz at 0.85 V against 940 MHz; vctrl 0.757 V, 940.001 MHz) | 355 s |
