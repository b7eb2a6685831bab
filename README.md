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
                  |     +---------+  |   accumulator (ge_accum) and, to     |   | ge_div |<+ duty   |
                  +------------------+-- come, sequencer, band search, LMS, |   | TSPC   | | monitor|
                                     +-- lock detect, counter, registers ---+   | 2/3 x4 | +--------+
                                                                        mod --->|        |--> clk_div
                                                                                +--------+
```

## 1. Results

The table lists every row of the specification with its limit, the figure of the latest run, where
the figure comes from (schematic, model or extracted layout) and the run that made it. Rows not yet
met, and parts not yet built, stand in signoff/pending with their reasons.

Figures marked "sign-off run" come from `signoff run` in a clean clone of commit 01c5bd9 with an
empty HOME (.ci/run, SIGNOFF OPEN in 88 minutes on this machine's 8 cores while another loop run
shared it; schematic, with the rows' mismatch samples). The same command on commit 87cace3 (81
minutes, SIGNOFF OPEN) gave the same figures but for the loop's check run, whose start changed
there (power below), and one spe run that lost its .spiceinit to a race (doc/failures.md). Figures marked "design run" come from the named benches run through `signoff sim` while
the blocks were designed (schematic, no mismatch samples). CI reruns every row at its corners and
prints the pending list.

| row | limit | figure | source | run |
|---|---|---|---|---|
| lock_typical (loop.phase_error_ps, tt) | <= 100 ps | 35.5 ps (mean 19.9 ps) | schematic, settling run | loop bench, sign-off run; the same figure from `make lock` (doc/plots/lock_typical.png) |
| lock_typical_freq (loop.freq_error_ppm, tt) | <= 100 ppm | 6.1 ppm (989.994 MHz) | schematic, settling run | as lock_typical |
| lock, lock_freq (ss_hot, ff_cold) | <= 100 ps, 100 ppm | not run | | pending |
| power (loop.power_mw, tt) | <= 22 mW | 4.08 mW (analog supply, every block on transistors) | schematic, check run | loop bench, sign-off run of commit 87cace3 |
| model_agreement | <= 20 % | not built | model | pending |
| fout_low (osc.fmin_mhz) | <= 600 MHz | 235 (ss_hot) to 413 (ff_cold) | schematic | sign-off run, five corners |
| fout_high (osc.fmax_mhz) | >= 1000 MHz | 1072 (ss_hot) to 1725 (ff_cold) | schematic | sign-off run, five corners |
| band_overlap (osc.overlap_min_pct) | >= 5 % | 28.9 (ss_hot) to 54.1 (ff_cold) | schematic | sign-off run, five corners |
| dtc_range (dtc.range_ns) | >= 1.75 ns | 1.29 to 1.61 at sf_cold (missed); 1.83 (ff_cold) to 3.05 (ss_hot) elsewhere | schematic | sign-off run, 25 samples; pending |
| dtc_inl (dtc.inl_ps) | <= 20 ps | 37 to 57 at tt, ss_hot, ff_cold; 90 to 416 at sf_cold; not measured at fs_hot | schematic | sign-off run, 25 samples; pending |
| static_phase_error (spe) | <= 60 ps | 59 to 252 with mismatch; 22.1 (tt) to 82.9 (sf_cold) without | schematic | sign-off run; design run at 5 corners; pending |
| duty_cycle (duty.duty_pct) | 47 to 53 % | 50.3 to 51.7 | schematic | sign-off run, 25 samples |
| monitor (dcm.error_pts) | <= 1.5 points | 1.07 (fs_hot) to 1.83 (sf_cold, missed) | schematic | sign-off run, five corners; pending |
| jitter, jitter_stretch (model) | <= 15 (12) ps rms | not built | model | pending |
| fractional_spur (model) | <= -30 dBc | not built | model | pending |
| loop_bandwidth, phase_margin (model) | 0.7 to 1.4 MHz, >= 45 deg | not built | model | pending |
| calibration_failure, lock_time (model) | flag, <= 40 us | not built | model | pending |
| logic_bench, logic_cases, logic_reset | 0 fails, >= 8 cases, 0 unknown | not built | logic | pending |
| logic_setup_slack, logic_hold_slack, logic_route, logic_power | >= 0 ns, 0 violations | not built | flow | pending |


## 2. Setting up and running

The project needs, on the machine: ngspice 45 with d_cosim and Icarus (ivlng), Icarus Verilog, the
SKY130 kit under PDK_ROOT, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off
command `signoff`. `signoff` is the project's sign-off: only its last line SIGNOFF PASS means
signed off; SIGNOFF OPEN means every failure is on the pending list.

Two commands set up a fresh machine:

| command | what it does |
|---|---|
| `make lock` | the main job: the typical lock (band and trim found by the bench's own runs, the check run on transistors, the settling run), printing its figures and writing doc/plots/lock_typical.png |
| `make test` | the tests: pytest on the measurement code and the RTL, then `signoff run` on each configuration in signoff/, then the pending list |

CI (.ci/run) installs the Python packages, calls `make test` and prints signoff/pending.

Other targets: `make sim BENCH=dtc CORNER=ss_hot` runs one bench at one corner through signoff;
`make loop-whole` runs the whole step with every block on transistors (11 to 13 hours a corner by make loop-timing);
`make loop-behavioural` closes the loop with the development stand-ins; `make loop-timing` times
100 ns of the whole transistor deck at tt and ss_hot; `make div` runs the divider's own bench.

## 3. The loop bench

The whole transistor loop takes far over 30 minutes a corner in ngspice (section 5), so sign-off
uses the specification's two-run form. Both runs use the band, tuning curve and DTC trim that the
bench finds with its own oscillator and DTC runs at that corner, and the accumulator's RTL runs in
ngspice through d_cosim under Icarus.

| run | what is on transistors | what it shows | figures |
|---|---|---|---|
| check | every analog block and the logic's kit buffers | ten reference cycles at N = 19.8 from the locked band, trim and vctrl, the first reference edge placed by an alignment run 200 ps after the end of the divider's first whole count (the PFD starts with up set, which the divider's power-up edge clears): the divider counts the accumulator's words, each correction has the right sign (not all yet: loop_check in signoff/pending) | power_mw, count_errors, correction_errors |
| settle | DTC, PFD, pump, filter, bias and the kit buffers; ring and divider as models fitted at that corner (d_osc on the measured tuning curve, a counting divider of XSPICE gates with the clk_out to div delay of ge_div measured in the band search's last oscillator run) | N = 19.6 with the first reference edge 300 ps ahead, a step to 19.8 after 1.5 us, 4.1 us more | phase_error_ps, freq_error_ppm |

## 4. Project layout

| folder | contents |
|---|---|
| ip/ | one hand-written SPICE subcircuit a block; ge_pll.spice wires them with the kit buffers |
| rtl/ | synthesisable SystemVerilog (ge_accum) |
| benches/ | command benches for signoff (osc, dtc, spe, duty, dcm, loop), the divider bench, the d_cosim wrapper, the development stand-ins |
| ge/ | bench support: ngspice runs, measurements, characterisation |
| tests/ | pytest tests; tests/cases holds inputs written here |
| signoff/ | the configuration, the locked limits (a copy) and the pending list |
| doc/ | design review table, design failures, plots |
| model/ | the sampled loop model (not built yet) |

## 5. Run times

These times were measured on this machine (8 cores at 2.0 GHz) while other runs shared it. Every
transient deck runs on ngspice's KLU solver, 2.7 times faster than the sparse solver on the whole
deck with the same time points (doc/runs.md, section 2). The check run's 212 ns of the whole
transistor deck (about 1,500 MOSFETs) took 20 minutes at tt, so the whole step run (5.6 us) would
take about 9 hours a corner. That is far over the specification's 30 minutes, so the two-run form
above is CI's path and `make loop-whole` is the long run; it has not been run to the end.

The records of `make loop-timing` and of the solver comparison are in doc/runs.md.
