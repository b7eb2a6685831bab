# model

The sampled loop model of gilded-edge steps the loop one reference cycle at a time
(`ge_model.Loop.cycle`). In each cycle the DTC delays the reference edge by its measured
delay at the given code, trim and range; the ring's phase is the integral of its measured
tuning curve f(vctrl, band) over the cycle; the divider edge comes where that phase reaches
the modulus; a tri-state PFD, its flops holding their set state until the reset, turns
the pump on between the two edges; and the filter (R1 in series with C1, C2 on vctrl) is
solved exactly between events. The pump's static offset
and the ofs bleed are a constant current over the cycle. C2 holds ge_lpf's C2 and
ge_vco's input capacitance on vctrl (`Plant.c_in`, measured points against vctrl, taken
at the run's starting vctrl). The logic's pipeline (modulus and
code for the edge two cycles ahead) stays in the logic: the model applies the controls it
is given. `ge_model.Accumulator` mirrors rtl/ge_accum.sv for the model's own runs.

## 1. Interface

The logic's bench and the benches use these names.

| name | what |
|---|---|
| `ICP_UA` | pump current of each icp[2:0] code at ge_bias's ib_cp of tt, uA (model/icp_table.py) |
| `icp_code_for(n, kvco)` | the icp rule: the code whose units of ib_cp/10 (icp_table.UNITS) are nearest in ratio to 226 x N / (K_vco counted, MHz/V) |
| `icp_table` | the one pump-current table: UNITS, RULE_UNITS, pump_amps(ib_cp), vpre_taps(vdd), thresholds() for rtl/ge_icp.sv (written by model/gen_ge_icp.py) |
| `Plant` | measured curves and values of one corner; icp_amps: the pump current a code at the corner's ib_cp; vpre: the taps of psel 0 to 2 |
| `Controls` | the logic's outputs for one reference cycle |
| `Result` | ref_edge, sign, error_s, div_period_s, vctrl, f_out, vctrl_avg, div_edges, t_ref, ring_cycles |
| `Loop(plant, vctrl0, phase0_s, seed).cycle(controls)` | one reference cycle |
| `Plant.c_in`, `c2_at(v)`, `at_lock(v)` | ge_vco's input on vctrl ((V), (F)); C2 with it at v; the plant with it folded into C2 |
| `ranged_dtc({rng: curve})` | one DTC delay from a measured curve per range |
| `open_loop_gain`, `bandwidth_pm` | loop gain of the sampled loop (or the continuous one) |
| `frequency_step(...)` | per-cycle vctrl averaged over each cycle's window, for the model's agreement with the transistor loop |

Offsets follow the spe bench: `pump_offset_s` and `sign_offset_s` are divider minus
reference edge times, positive when the reference leads, and `ofs_step_s` is the move of
the zero-charge point per ofs code in the same sense (-2 ps by default: a positive code bleeds
current into vctrl, which brings the divider's edge earlier). `error_s` is reference minus divider.

## 2. Figures

The model bench (benches/model.py) measures the filter (.ac), ge_vco's input
capacitance on vctrl (.ac of the oscillator decks' circuit at 0.45, 0.65, 0.85, 1.05 and
1.25 V, read at 1 MHz and flat within 5% from 0.1 to 10 MHz: ge/vctrl_load.py), the ring's
tuning curves and the DTC at its corner, then computes the rows below. The tuning curves (0.45, 0.85,
1.25 V) come from band chains of the oscillator bench's deck (ge_bias + ge_vco + ge_obuf
loaded by ge_div, ge_dcm and the SoC load; one transient at a fixed vctrl steps the band
bits): chains at 0.85 V as the band walk asks for bands and for the bands that ge_ctrl drives
at its two channels (band 0 through the ring's wait, the band search's trials), then one at
0.45 V and one at 1.25 V of all of them; the jitter estimate at tt takes its band and vctrl
from them. The pump's zero-charge offset at each channel's operating point (the icp rule's
code, the locked vctrl; the logic's channels at the codes either side too), the ofs step of
each code and the sign flop's threshold come from the spe bench's decks at the corner's
nominal devices (ge/pump_zero.py), in the ring's thread after its chains. The ring's and the
DTC's runs go side by side, two ngspice runs at once.

The measured plant goes to plant.json in the run folder (ge/plant_io.py: bands' curves, vpre
taps, pump currents, R1, C1, C2, ge_vco's input, both ranges' code sweeps and trim scans, the
calibration case's trim scans, the pump's zeros and ofs steps, the sign threshold, and ge_dtc's
reset state read from its latches), and ge_ctrl runs under Icarus around `Loop` on it
(benches/model_logic: cocotb, the logic bench's LoopDriver and APB master), one child process a
case, after the model's scans.

| figure | how |
|---|---|
| bw_mhz (least, greatest), pm_deg | channels 600 to 1000 MHz in 10 MHz steps, icp from the rule with the K_vco that the band search counts (the curve's frequencies at the measured vpre taps of psel 0 and 2, scaled as if 0.4 V apart), the pump at ge_bias's ib_cp measured at the corner (one .op run into ge_cp's input diode) and following it over R1's spread (ib_cp at the low, nominal and high res parameters of the corner), K_vco 12% either way, R1 +-14% and C1, C2 +-11.5% about the nominal res/cap; ge_vco's input at the locked vctrl adds to C2 (not scaled by the MIM spread) |
| lock_error_ps | the worst \|reference - divider\| at the PFD over nine channels, 612 to 994 MHz, whose fractions walk all 128 codes (analysis.LOCK_NS), on the DTC's measured code sweeps of both ranges (0.4 V; range 1 from N = 18, range 0 when range 1 at trim 191 is still too short, range 1 when range 0 at trim 0 is still too long, as ge_lms at its rail), the lock-point loop and ge_lms's LMS (section 3) running until the trim parks; a channel that ends in cal_fail fails the figure, then 512 cycles read; the loop bench reads its last 32 cycles. Each channel with the pump's zero and ofs step at its operating point and the sign flop's threshold, measured at the corner |
| jitter_ps (tt) | estimate from the ISF and .noise (ge/jitter.py) at 810 MHz, the loop at the icp rule's code (pump .noise at that code), K_vco of the band's segment at the lock's vctrl, the bench's R1, C1 and C2 with ge_vco's input |
| spur_dbc | channels N = 12.04 to 12.96 on range 0's code sweep and N = 19.04 to 19.96 on range 1's (0.4 V; the 19.x channels from the lock rule's trim in range 1), with the lock-point loop and ge_lms's LMS (section 3) running, each channel at its pump zero and the sign threshold, flat-top FFT of the output phase; a channel that ends in cal_fail fails the figure. 0.3 and 0.5 V not run (a trim scan and a range-0 code sweep an amplitude, about 14.5 minutes wall each in CI) |
| cal_fail_flag | ge_ctrl around the measured plant (benches/model_logic, case cal): N = 12.04 on the DTC measured at 1.5 times the amplitude at which trim 255 spans one period (codes 0 and 127 at five trims of each range, linear in code); STATUS.cal_fail read over APB, accepted only when it follows ge_lms's rail in range 0 at its ceiling (trim 191; range 1, half scale, cannot help there and is not tried), with no ref_lost, lol or error. No figure when the case fails or runs out of its cycles |
| lock_time_us (stretch) | ge_ctrl around the measured plant (case lock): N = 19.8 (990 MHz) from reset, the time from the CTRL write that clears pd and sets START to the first STATUS read with locked (read every 4 reference cycles), the ring's wait (RING_WAIT, 3,072 cycles), the band search, the K_vco count, the precharge and the acquisition included (locked rises before the LMS has moved the trim); the pump's zero follows the icp code and band that ge_ctrl drives; the ring's start after pd the typed-in case's (ss_hot's bound and tau) |

The loop gain is that of the sampled loop: the continuous gain summed over the aliases
of the reference frequency. A reference phase wobble run through `Loop` follows
1 / (1 + L) of it within 1% (tests/test_model.py).

## 3. The LMS: one rule for the logic and the model

model/lms_rule.py holds ge_lms's constants (blocks of 64 decisions, dead zones of +-12 on
ofs and trim, the spread gate of 16 to 48 highs of r[23] a block, 4 blocks at a rail, 8
quiet blocks for cal_done, the trim ceiling 191 in both ranges, SAFE_TRIM 128, range 1 from
N = 18, ofs -64 to 63) and `LmsRule`, which is ge_lms edge for edge: the two sign flops,
the four-edge delay of r[23], the block sums, the lock-point loop (ofs, centred, ofs_rail),
the gain loop (trim, the spread gate, the rail count, the range switch, cal_fail, cal_done)
and the override muxes. rtl/ge_lms_pkg.sv is written from the same constants by
model/gen_ge_lms.py (`--check` compares); ge_lms takes its parameter defaults from it.
`analysis.calibrate` clocks `LmsRule` once a model cycle with the residue of that cycle's
PFD edge and the sign of the edge two cycles before (ge_lms's pairing); its trim, rng and
ofs drive the next cycle. A start trim, range and ofs stand for the state the logic's
search would have reached (the range switch counted as taken when the range is not the
one N starts in); a start trim above the ceiling is refused. The range switch goes only
the helping way: range 1 too short at its ceiling -> range 0, range 0 too long at trim 0
-> range 1, each at trim 128, once; otherwise cal_fail at the rail, which is then range
0's ceiling (too short) or range 1's trim 0 (too long). tests/test_lms_paths.py runs
ge_lms under Icarus and `LmsRule` on the same inputs and compares every output at every
edge (doc/lms_rule.md).

## 4. Plots

`python3 benches/model.py --plot doc/plots/phase_noise_tt.png` (outside signoff: tt) writes
the phase-noise plot of the bench's own jitter run, so that the plot carries the jitter_ps that
the bench prints. `python3 -m ge.plots tuning --corner tt --out doc/plots/tuning_tt.png` draws
the tuning curves of all sixteen bands from band chains at 0.45, 0.85 and 1.25 V.
