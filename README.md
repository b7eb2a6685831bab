# gilded-edge

gilded-edge is a 600 to 1000 MHz fractional-N clock generator IP for a system on chip in SKY130
(1.8 V +-5%, -40 to 125 C). A 50 MHz crystal sine is squared by a differential-pair slicer whose
switched offset fingers make it a 7-bit digital-to-time converter (DTC). The DTC delays each
reference edge by the residue of a first-order accumulator, so the phase detector sees almost no
fractional error. A charge-pump loop with a three-stage differential ring locks the output, and
synthesisable logic brings it up and calibrates it. The DTC technique follows the crystal-oscillator
slicer with switched input-pair mismatch of R. B. Staszewski et al., "Spur-Free All-Digital PLL in
65nm for Mobile Phones", ISSCC 2011, paper 3.1.

```
 xin (sine, Rs) +--------+ ref_dtc +------------+ up/dn +------+ vctrl +-------+ outp/n +-------+ clk_out
 -------------->| ge_dtc |-------->| ge_pfd     |------>| ge_cp|---+-->| ge_vco|------->|ge_obuf|--+--> SoC
                | slicer |         | +sign flop |       |      |   |   | ring +|        | D2S   |  |
                +-^--^---+         +-^-----+----+       +-^--^-+ +-+-+ | bands |        +-------+  |
      th,bin,trim |  | ib    clk_div |     | sign  icp,ofs,hold| |lpf| +-^--^--+  band[3:0]        |
                  |  |  +---------+  |     v             |  |  +---+   |  |              +--------+
                  |  +--| ge_bias |--+-> ge_ctrl (SystemVerilog) <-----+--+   +--------+ | ge_dcm |
                  |     +---------+  |   registers (APB), sequencer,    |   | ge_div |<+ duty   |
                  +------------------+-- band search, accumulator, LMS, |   | TSPC   | | monitor|
                                     +-- icp rule, lock, counter -------+   | 2/3 x4 | +--------+
                                                                        mod --->|        |--> clk_div
                                                                                +--------+
```

## 1. Results

The table lists every row of the specification with its limit, the figure of the latest sign-off
run, where the figure comes from (schematic, model or extracted layout) and the run that made it.
Rows not yet met, and parts not yet built, stand in signoff/pending with their reasons.

"Sign-off run" means `.ci/run` in a clean clone of commit 1aab716 with an empty HOME on this
machine's 8 cores (schematic; the rows with samples over their five mismatch samples; 50 minutes;
SIGNOFF OPEN, exit 0: every failed row is on the pending list; doc/runs.md section 4). The loop
bench ran at tt, ss_hot and ff_cold. Since the previous sign-off run (commit 3d7b9f6) ge_pfd's
flops hold their set state until the reset (doc/failures.md; the row pfd_frequency guards it): the
rows whose benches hold ge_pfd moved (the loop, the model's pump zero, the spe bench, whose
mismatch draws are new since ge_pfd has six devices more); the osc, dtc, duty and dcm figures are
equal (doc/runs.md section 14).

| row | limit | figure | source | run |
|---|---|---|---|---|
| lock_typical, lock (loop.phase_error_ps) | <= 100 ps | 25.0 ps at tt (mean 17.1; doc/plots/lock_typical.png, from `make plots` on commit 1aab716, the same figures), 39.0 at ss_hot (mean 31.6), 28.9 at ff_cold (mean 8.4), after a frequency step from N = 19.6 at t = 0; the lock window's mean within 0.6, 2.1 and 0.6 ps of the window before | schematic, settling run (icp from the rule: 11.4, 12.8, 12.0 uA) | sign-off run |
| lock_typical_freq, lock_freq (loop.freq_error_ppm) | <= 100 ppm | 1.89 ppm at tt; 1.51 (ss_hot), 1.52 (ff_cold); 10,128 ppm with the pump held off (tt, development run of commit 0432d15's design) | schematic, settling run | sign-off run |
| lock_check_count (loop.count_errors) | 0 | 0 of 10 at tt, ss_hot and ff_cold, the first count included | schematic, check run from the divider preset | sign-off run |
| lock_check_sign (loop.correction_errors) | 0 | 0 wrong at each corner, of 9 judged (4 lagging, 5 leading) | schematic, check run (+-500 ps) | sign-off run |
| power (loop.power_mw, tt) | <= 22 mW | 5.74 mW (analog supply, every block on transistors, icp 11.4 uA) | schematic, check run | sign-off run |
| model_agreement (loop.model_error_pct) | <= 20 % | 2.23 % at tt; 1.69 (ss_hot), 2.39 (ff_cold) | model against the schematic settling run's frequency step | sign-off run |
| lock_all_codes (model.lock_error_ps; project row) | <= 100 ps | 39.9 (tt) to 53.3 ps (ss_hot) over nine channels whose fractions walk every code, with ge_lms's rule (model/lms_rule.py) and the pump's zero, ofs step and sign threshold measured at the corner (on commit 0432d15's design the transistor settling run at 830.859375 MHz, ss_hot, read 74.3 ps where the model read 75.5) | model on each corner's measured DTC curves and pump; schematic for the transistor run | sign-off run, five corners; make loop-all-codes (doc/runs.md section 10) |
| band_hold (osc.channels_lost; project row) | 0 | 0 at tt and ss_hot: every 5 MHz channel from 600 to 1000 MHz holds its band from -40 to 125 C, picked at either end | schematic, the oscillator bench's decks at -40 and 125 C | sign-off run |
| fout_low (osc.fmin_mhz) | <= 600 MHz | 346 (ss_hot) to 528 (ff_cold) | schematic, 20 fF of wire a ring node | sign-off run, five corners |
| fout_high (osc.fmax_mhz) | >= 1000 MHz | 1328 (ss_hot, 33 % margin) to 1951 (ff_cold) | schematic, 20 fF of wire a ring node | sign-off run, five corners |
| band_overlap (osc.overlap_min_pct) | >= 5 % | 40.7 (ss_hot) to 68.5 (ff_cold) | schematic | sign-off run, five corners |
| dtc_range (dtc.range_ns) | >= 1.75 ns | 1.16 to 1.63 at sf_cold (missed); 1.80 (ff_cold) to 2.98 (ss_hot) elsewhere | schematic, every deck at reltol 1e-4 with ge_bias | sign-off run, 25 samples; pending |
| dtc_inl (dtc.inl_ps) | <= 20 ps | 24.6 to 46.4 at tt, ss_hot, ff_cold; 117.6 to 912.5 at sf_cold; not measured at fs_hot, ss_hot sample 2 and sf_cold sample 2 | schematic, reltol 1e-4 with ge_bias | sign-off run, 25 samples; pending |
| static_phase_error (spe) | <= 60 ps | 12.2 to 33.5 at tt, 14.5 to 54.3 at ss_hot, 12.4 to 33.0 at ff_cold, 24.6 to 52.2 at sf_cold, 14.3 to 46.1 at fs_hot; ff_cold sample 4 not read (the bench's slope check fails at code 0, 0.65 V: 1.256 of the pump's current, as the flop before did on that draw), so the row is open | schematic, the PFD of its own devices, ge_vco's control path on vctrl | sign-off run, 25 samples; pending |
| pfd_frequency (pfd.wrong_points; project row) | 0 | 0 at all five corners: the divider 1 to 10 ns ahead pumps down (0.94 to 1.03 of I x t), 1 to 8 ns behind pumps up, 30 cycles 2 % fast read 0.956 to 0.983 of the ideal tri-state PFD's charge; 8 with the flop before (tests/faults/pfd_clear_at_fall.patch, caught) | schematic, ge_pfd and ge_cp with ge_div's output driver on div, no mismatch | sign-off run, five corners |
| duty_cycle (duty.duty_pct) | 47 to 53 % | 50.11 (fs_hot) to 51.16 (sf_cold), at 600 and 1000 MHz on the extreme bands that reach them | schematic | sign-off run, 25 samples |
| monitor (dcm.error_pts) | <= 1.5 points | 1.07 (fs_hot) to 1.83 (sf_cold, missed) | schematic | sign-off run, five corners; pending |
| jitter (model.jitter_ps, 810 MHz, tt) | <= 15 ps rms (stretch 12) | 5.14 ps at the rule's icp (12 units of ib_cp / 10), K_vco at lock and ge_vco's input in C2 (doc/plots/phase_noise_tt.png) | model (estimate from ISF and .noise on the schematic) | sign-off run |
| fractional_spur (model.spur_dbc) | <= -30 dBc | -32.4 (tt) to -42.4 (ff_cold); -32.6 at ss_hot, -40.1 at sf_cold; not measured at fs_hot, where N = 12.5 ends in cal_fail under ge_lms's rule (missed); channels N = 12.04 to 12.96 on range 0's code sweep and 19.x on range 1's, at 0.4 V | model on each corner's measured DTC curves and pump, stepping as ge_lms (reltol 1e-4) | sign-off run, five corners; pending |
| loop_bandwidth (model.bw_mhz) | 0.7 to 1.4 MHz | 0.771 to 1.335 (both at ff_cold) over 600 to 1000 MHz, with ge_bias's ib_cp at the corner and its res corners, K_vco 12 % either way and ge_vco's input in C2 | model | sign-off run, five corners |
| phase_margin (model.pm_deg) | >= 45 deg | 53.0 (ss_hot) to 53.9 (sf_cold) | model | sign-off run, five corners |
| calibration_failure (model.cal_fail_flag) | flag set | 1 at all five corners: ge_ctrl (RTL under Icarus) around the measured plant, a reference so slow that full scale spans no period, range 0's rail in four blocks | logic around the model on the corner's measured plant | sign-off run, five corners |
| lock_time (model.lock_time_us, stretch) | <= 40 us | 100.8 (ff_cold, sf_cold) to 106.0 us (tt), missed: ge_ctrl from reset to lock at a fractional channel around the measured plant, band search and calibration included | logic around the model on the corner's measured plant | sign-off run, five corners; pending |
| logic_bench, logic_cases, logic_reset | 0 fails, >= 8 cases, 0 unknown | 24 cases, 0 failures, 0 unknown outputs (typed-in plant; doc/logic_cases.md) | logic (cocotb under Icarus) | sign-off run |
| logic_setup_slack, logic_hold_slack, logic_route, logic_power | >= 0 ns, 0 violations | not built | flow | pending |

## 2. Setting up and running

The project needs, on the machine: ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog, the
SKY130 kit under PDK_ROOT, Python 3, and the sign-off command `signoff`. The Python packages
(numpy, scipy, matplotlib, pytest, cocotb) are installed from requirements.txt by the commands
themselves. `signoff` is the project's sign-off: only its last line SIGNOFF PASS means signed off;
SIGNOFF OPEN means that every failure is on the pending list.

Two commands set up a fresh machine and run the work. Each installs the Python packages first
(`make setup`).

| command | what it does | time on 8 cores |
|---|---|---|
| `make lock` | the main job: the typical lock at 990 MHz (band, K_vco, icp, locked vctrl and DTC trim found by the bench's own runs, then the check run on transistors and the settling run with the model's frequency step, side by side), printing its figures and writing build/plots/lock_typical.png (the settling run) | 14 minutes (`make plots` alone on the machine; the sign-off run's tt figures to the last digit: 24.9821 ps, 1.88788 ppm, 5.73539 mW, 2.22959 %; commit 1aab716) |
| `make test` | the tests: pytest on the measurement code, the model and the RTL, then `signoff run` on each configuration in signoff/, then the pending list | 50 minutes (CI's run of 1aab716; doc/runs.md, section 4) |

CI (.ci/run) installs what it uses, calls `make test` and prints signoff/pending.

The other targets, with their times on this machine (each sets itself up; the runs behind each time
are in doc/runs.md):

| target | what it runs | time |
|---|---|---|
| `make sim BENCH=dtc CORNER=ss_hot` | one bench at one corner through signoff | a block bench 1 to 8 minutes, the loop 25 to 35 |
| `make plots` | `make lock`, then copies its plot to doc/plots/lock_typical.png | as `make lock` |
| `make phase-noise` | the model bench at tt, drawing doc/plots/phase_noise_tt.png from its own jitter run (ISF and .noise estimate at the rule's icp) | about 4 minutes, 7 CPU-minutes |
| `make tuning-plot` | the tuning curves of every band at tt from band chains: doc/plots/tuning_tt.png | about 3 minutes, 5 CPU-minutes |
| `make dtc-extras CORNER=tt` | the dtc bench's 0.4 V figures that decide no row: least full scale, largest trim step, INL at the 1 ns trim | about 1 minute |
| `make spe-extras` | the spe bench's one-sided pulses (vdum), bleed step and sign threshold at sample 1 of each corner | about 10 CPU-minutes |
| `make loop-all-codes` | the settling run at 830.859375 MHz (a fraction that walks every DTC code) at ss_hot | about 20 minutes (2.7 minutes of characterisation, 17 for the 5.0 us run) |
| `make loop-whole CORNER=tt` | the settling run with every block on transistors | about 12 hours a corner (estimate; not run to the end) |
| `make loop-behavioural` | the loop closed with the development stand-ins | a few minutes |
| `make loop-timing` | 100 ns of the whole transistor deck at tt and ss_hot, timed | about 30 minutes |
| `make div CORNER=tt` | the divider's own bench | 12 to 16 minutes |
| `make logic` | the logic's cocotb bench around the model (typed-in plant, 24 cases) | about 6 minutes |
| `make logic-area` | ge_ctrl's cells, flops and area on sky130_fd_sc_hd tt (yosys with read_slang, synthesis only, no placement or timing) | a few seconds |

The loop bench takes any channel from 600 to 1000 MHz and any crystal amplitude from 0.3 to 0.5 V
peak (`python3 benches/loop.py --channel 780 --amplitude 0.3 --corner tt`).

## 3. The loop bench

The whole transistor loop takes far over 30 minutes a corner in ngspice (doc/runs.md, section 1),
so sign-off uses the specification's two-run form at tt, ss_hot and ff_cold. The bench first
characterises the corner with its own runs (a line in the log as each ends): the band and tuning
curve of the channel (each band end read in a run of its own from DC), the DTC trim whose full scale
spans 127/128 of the channel's period, the filter by an .ac run, ge_vco's input capacitance on
vctrl, and the locked vctrl on the transistor ring within 1e-4 of the channel. The pump current is
the logic's rule (ge_icp, `ge_model.icp_code_for`) on K_vco counted as ge_band counts it (floor
counts at vpre 0.65 and 1.05 V). Both runs start in lock: the accumulator's RTL (in ngspice through
d_cosim under Icarus) is preloaded with the state that a locked run has before its first edge, the
DTC's code, trim and range latches hold the locked values, vctrl, the filter's inner node and the
pump's dummy node sit at their preset voltage, and an alignment run places the first reference edge
on the divider's first edge.

| run | what is on transistors | what it shows | figures |
|---|---|---|---|
| check | every analog block and the logic's kit buffers | ten reference cycles at N = 19.8, ge_div preset to a state of the locked count derived from its logic (9 clk edges before the end of a count of 20; the run fails unless the first divider edge comes after exactly that many), the PFD idle; the reference is displaced by +500 ps from edge 1 and by -500 ps from edge 6, so that cycles of each sign pass the 60 ps from which a correction is judged (the run fails with fewer than three of either sign); the divider's count against the accumulator's words from its first edge and the sign of the filter's charge in each cycle | power_mw, count_errors, correction_errors, judged_lagging, judged_leading |
| settling | DTC, PFD, pump, filter, bias, ge_vco's control path (the load on vctrl) and the kit buffers; the ring's oscillation and the divider as models fitted at that corner (d_osc on the measured tuning curve, a counting divider of XSPICE gates with ge_div's measured delay) | the loop locked at N = 19.6 (its vctrl, in phase) counts N = 19.8 from its first cycle, a frequency step at t = 0, and runs 5.0 us; lock is read over the last 32 cycles, and the run fails unless their mean error lies within 10 ps of the 32 cycles' before (settled); the sampled model runs the same step from the run's own first error with the corner's tuning curve, filter, pump, ge_vco's input capacitance in C2 and DTC settings | phase_error_ps, freq_error_ppm, model_error_pct |

The two runs go side by side. freq_error_ppm measures acquisition: with the pump held off
(`--pump-off`, development only) the settling run reads 10,128 ppm at tt (doc/failures.md). The
settling run leaves out the kit buffers that feed only the modelled ring, divider and monitor.
`python3 benches/loop.py --run characterise --channel F --corner C` runs the characterisation alone.

## 4. Control logic

ge_ctrl (rtl/, one module a file) brings the loop up from reset and calibrates it: the register
block (APB3, pclk), the start-up sequencer (bias and slicer from CTRL in the pclk domain, then the
wait for the ring's current, the DTC's reset, band search with hold, K_vco from counts at vpre 0.65 and 1.05 V, the icp rule,
release, frequency lock, lock point, LMS, tracking), the frequency counter, the band search, the
accumulator, the lock-point loop and sign-sign LMS of the DTC's gain (with the rng switch and the
calibration-failure flag), lock and loss-of-lock detection and the reference-lost watchdog. Its
self-checking cocotb bench (benches/logic/) closes the logic around the sampled model
(model/ge_model.py) on a typed-in plant (tests/cases/logic_plant_typical.toml).

The registers are listed below; addresses are bytes of paddr[7:0], an unmapped address reads 0
with pslverr. pclk runs at 10 to 100 MHz from any source, the reference's crystal included (the
reference watchdog sees a toggle divided by 32 in clk_ref); its timeout of 100 pclk cycles is sized
at 100 MHz, and STATUS.ref_lost rises 0.41 to 1.04 us after the reference's last edge at 100 MHz,
9.7 to 10.4 us at 10 MHz (bounds from the count; the logic bench's run of 183fc42, RTL around the
sampled model, saw starved 0.44 and 9.80 us after the last edge).

| address | register | bits | access | reset | meaning |
|---|---|---|---|---|---|
| 0x00 | CTRL | [0] pd, [1] start, [4] icp_override, [5] band_override, [6] trim_override, [7] ofs_override | RW | pd 1, others 0 | pd turns off the bias outputs and the slicer but does not make the IP a low-current state (ge_bias's core C keeps conducting; ge_vco, ge_obuf, ge_div and ge_dcm have no pd input); run the sequencer; use the values written in ICP, BAND, TRIM, OFS |
| 0x04 | FCW | [28:24] int, [23:0] frac | RW | 20.0 | N = int + frac/2^24; N outside 12 to 20 is refused (pslverr, STATUS.error, no change) |
| 0x08 | ICP | [2:0] | W override, R in use | 3 | pump current code: 10, 12, 15, 18, 22, 27, 33, 40 uA |
| 0x0C | BAND | [3:0] | W override, R in use | 8 | ring band (a higher code is slower) |
| 0x10 | TRIM | [7:0] trim, [8] rng | W override, R in use | 128, 0 | DTC trim and range; a trim above 191 is refused |
| 0x14 | OFS | [6:0], two's complement | W override, R in use | 0 | lock-point bleed |
| 0x18 | STATUS | [0] locked, [1] lol, [2] cal_fail, [3] ofs_rail, [4] ref_lost, [5] band_done, [6] error, [7] freq_lock, [11:8] state, [12] no_band, [13] lol_fine | RO; lol, ref_lost, error, lol_fine W1C | 0 | lol, ref_lost, error and lol_fine are sticky; state 0 idle to 7 tracking, 8 waiting for the ring's current (61.4 us from pd's fall, before the first band search); no_band: the last acquire timed out in an end band beyond the channel (no band reaches it; the search repeats; clears at frequency lock); lol_fine: a loss of lock seen while the count of 128 cycles stayed within +-1, by cycle slips or by signs one-sided for 128 blocks of 64 cycles; locked is freq_lock and the lock point centred without ofs_rail, and ge_lms clears centred whenever ofs steps the same way in two blocks running, which can happen in lock: locked can read 0 for one or more blocks of 64 reference cycles while the lock point steps, so loss of lock is reported by lol (and lol_fine), not by locked falling |
| 0x1C | FCOUNT | [15:0] count, [19:16] window log2 | RO | 0 | clk_div cycles in 2^k reference cycles |
| 0x20 | DUTY | [5:0] sel, [8] cclk, [16] cmp | RW, cmp RO | 0 | direct drive of the duty monitor |
| 0x24 | KVCO | [15:0] | RO | 0 | count at psel 2 less psel 0: K_vco = count x 7.8125 MHz/V |

## 5. The loop model

model/ge_model.py is a sampled model of the loop, one reference cycle a step: the DTC's delay of
the cycle's code, the ring's phase from its measured f(vctrl) over the cycle, the PFD's charge into
the exact discretisation of the filter, the pump's offset and bleed, and the sign. model/analysis.py
gives the loop gain, bandwidth and phase margin, the spur from an FFT of the output phase after the
LMS has settled, and the calibration-failure case. The model bench (benches/model.py) characterises
what it uses at each corner (the filter by an AC run, the tuning curves of the bands the channels
need, the DTC's code sweep) and, at tt, the jitter estimate from the ring's ISF and .noise (ge/jitter.py,
doc/plots/phase_noise_tt.png). model/README.md gives its equations.

## 6. Project layout

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block; ge_pll.spice wires them with the kit buffers |
| rtl/ | synthesisable SystemVerilog: ge_ctrl and its modules |
| benches/ | command benches for signoff (osc, dtc, spe, duty, dcm, loop, model, logic), the divider bench, the d_cosim wrapper, the development stand-ins |
| ge/ | bench support: ngspice runs, measurements, characterisation, the jitter estimate |
| model/ | the sampled loop model and its analyses |
| tests/ | pytest tests; tests/cases holds inputs written here, tests/slips planted slips in the figure code, tests/faults the sign-off's planted faults |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| doc/ | design review table (design_review.rst), design failures, run records, plots |

## 7. Run times

Every transient deck runs on ngspice's KLU solver (doc/runs.md, section 2). The whole transistor
deck (about 1,600 MOSFETs) takes about 14 minutes for 100 ns at tt on the earlier machine, so the
whole settling run (5.0 us from the frequency step, every block on transistors) would take about 12
hours a corner: `make loop-whole` is the long run, and it has not been run to the end. The
sign-off run's times, bench by bench, are in doc/runs.md, section 4, and CI's budget a bench in
section 11.
