=====================================
gilded-edge: design review findings
=====================================

Each finding of the design review, with its severity, its fix, the test or run that covers it and
its status on the current design. R1 to R20 come from the review of the plan, S1 to S3 from a
second reading of the plan against the specification, L1 to L27 from the review of the first
transistor loop, C1 to C38 from the review of the loop over corners (C33 to C37 are faults found
in the plan's changes before they were made). A row that is not met or whose part is not built stands in signoff/pending under
the name given in its status.

Severity: high, a row of the specification fails or the chip does not work; medium, a bench or test
that can't fail, can't pass or costs too much time; low, documentation.

.. list-table:: Findings
   :header-rows: 1
   :widths: 5 30 7 25 23 10

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run
     - status
   * - R1
     - Fractional channels: delaying the reference by r T_out doubles the PFD's error; trim rails
     - high
     - code = 127 - r[23:17] in rtl/ge_accum.sv
     - tests/test_accum.py; loop bench phase_error_ps
     - shown
   * - R2
     - 990 MHz: the modulus comes too late and races the PFD edge; the divider miscounts
     - high
     - mod launched on ref_dtc's falling edge for the cycle ending at k+2; ge_div loads all bits at one strobe
     - tests/test_accum.py; benches/div.py; loop check run count_errors
     - shown
   * - R3
     - Fractions 0.25 to 0.75: the LMS pairs sign with the wrong residue; false cal_fail
     - high
     - ge_lms pairs sign with the residue of the same PFD edge
     - logic bench around the model: cases lms_fraction_0p3, 0p5 and 0p8 (trim moves the right way, gain error under 1%)
     - shown (logic bench)
   * - R4
     - 752 to 798 MHz: miscounts at the 15/16 boundary
     - high
     - range bit latched with the word; bypassed cell held
     - benches/div.py 15/16 runs at 780 MHz
     - shown
   * - R5
     - sf_cold: the NMOS pair has no headroom; the trim loses authority in weak inversion
     - high
     - ge_dtc's own input bias
     - dtc bench range_ns at sf_cold and ss_hot
     - not met at sf_cold
   * - R6
     - 125 C, 0.3 V, high trim: the threshold passes the crest, no ref_dtc edge, the clock stops
     - high
     - trough strobe; rst loads code 64 and a safe trim; watchdog in ge_ctrl (rtl/ge_watchdog.sv)
     - dtc bench edges_missing_max_trim_0v3; power-up and logic cases
     - watchdog shown (logic bench, reference_loss); edge at every trim not met (dtc_edge_every_trim)
   * - R7
     - ss_hot with mismatch: the lock-point trim is too weak; the flop's offset has no budget
     - high
     - bleed from the scaled pump bias; symmetric sign latch
     - spe bench ofs centring code at every icp
     - not met at fs_hot (ofs_range)
   * - R8
     - Integer channels: locked never asserts; trim wanders to a rail
     - high
     - frequency lock starts the lock-point loop; LMS waits for spread (ge_lock, ge_lms)
     - logic bench: integer_channel (N = 20.0, locked asserts, trim holds 2,000 cycles)
     - shown (logic bench)
   * - R9
     - 998 MHz, 0.3 V: the spur row fails while the INL row passes
     - high
     - INL budget 10 ps; 8-bit geometric trim
     - dtc bench inl_1ns_ps and trim_step_max_pct; model spurs
     - partly shown (dtc_trim_step)
   * - R10
     - ss_hot: top band under 1000 MHz; ff_cold: bottom band above 600 MHz
     - high
     - ring and bank sized from the corners
     - osc bench at five corners
     - shown
   * - R11
     - The whole transistor loop takes 1 to 2 h a corner
     - medium
     - two-run form in CI; whole run as make loop-whole
     - make loop-timing at tt and ss_hot (doc/runs.md)
     - shown
   * - R12
     - The calibration-failure case cannot fail at 990 MHz
     - medium
     - case at 602 MHz with 1.5 times the amplitude that spans one period
     - model bench cal_fail_flag at every corner; logic bench cal_fail_large_reference
     - shown (model and logic benches)
   * - R13
     - Duty and loop benches miss the ring's offset and the 990 MHz trim
     - medium
     - duty driven by ge_vco; the loop presets its own 990 MHz trim
     - duty bench; loop bench
     - shown
   * - R14
     - Ungraded fingers: DTC INL 47 to 130 ps against 20
     - high
     - graded thermometer fingers; counted current imbalance
     - dtc bench inl_ps at 0.3 and 0.5 V, five corners
     - not met (dtc_inl)
   * - R15
     - 0.4 V, 125 C, 990 MHz: least full scale too large; cal_fail above 685 MHz
     - high
     - rng finger-scale bit
     - dtc bench fs_least_rng0/1_0v3_ns
     - shown
   * - R16
     - N = 12.33: folded INL harmonics give -28 dBc inside the loop
     - medium
     - spur budget counts folded harmonics (model/analysis.py spur scan)
     - model bench spur scan, N = 12.04 to 12.96 with 12.33, 12.34, 12.5, 12.66, 12.67
     - partly shown (12.x channels at 0.4 V only)
   * - R17
     - Any fractional channel: sign races ge_ctrl's clock tree
     - high
     - sign retimed in ge_pfd on ref_dtc's falling edge
     - logic bench: the plant applies sign on ref_dtc's falling edge, so the real latency is simulated
     - shown (logic bench)
   * - R18
     - Reset or pd: nothing ever starts
     - high
     - bias and slicer started from CTRL in the pclk domain (ge_seq)
     - logic bench: startup_from_reset, with the model's clk_ref stopped while pd is set
     - shown (logic bench)
   * - R19
     - Any corner: loop bandwidth out of 0.7 to 1.4 MHz
     - high
     - K_vco measured at band search; one icp rule (rtl/ge_icp.sv, model icp_code_for)
     - rtl/ge_icp.sv equals the model's icp_code_for (logic bench icp_rule); model bench bw_mhz
     - not met (loop_bandwidth)
   * - R20
     - Benches that can't fail or can't pass (lock window, model error, dcm, spe)
     - medium
     - loop: one settling run of 5.0 us with the frequency step at its start, checked settled; dcm at 600 and 1000 MHz; spe at every icp
     - loop, dcm and spe benches
     - shown
   * - S1
     - DTC code and modulus act a cycle apart (0.2 or 0.8 T_out error at N = 19.8)
     - high
     - code launched one cycle after mod; both act on edge k+2
     - tests/test_accum.py; loop settling run; routed delays with the logic's flow
     - fixed; routed delays pending
   * - S2
     - rng chosen from N alone: trim rails at 990 MHz cold or at 0.3 V hot
     - high
     - ge_lms switches rng at a rail; cal_fail only when both fail
     - logic bench around the model at 1000 MHz, 0.3 and 0.5 V
     - partly shown (rng_switch)
   * - S3
     - A band chosen cold has no budget for the drift to 125 C
     - high
     - size K_vco and band steps for half a step plus the drift
     - osc bench drift run (not built)
     - open (band_drift)
   * - L1
     - Check run at tt: 2 of 9 corrections of the wrong sign after each dn turn-on
     - high
     - start in lock with the pump's inner nodes set; A2 repaired (L3); rows lock_check_count and lock_check_sign
     - loop bench check run at tt, ss_hot, ff_cold; doc/runs.md section 6
     - shown at tt, ss_hot and ff_cold in the sign-off run of f2f83c4 (0 wrong of 9 judged at each), the check run started from the divider preset (no lead-in run)
   * - L2
     - Static phase error 59 to 252 ps with mismatch against 60
     - high
     - rail-to-rail A1 and A2 with larger non-LVT pairs; both-on near 170 ps
     - spe bench, five corners, five samples
     - not met (static_phase_error): 34.1 and 43.3 ps at tt samples 1 and 2 with a sample as one chip (development run of 9d17c66); the sign-off run of fcf5d81 drew each point as another chip
   * - L3
     - Two 7 ns up-only pulses pull vdum from 1.054 to 0.876 V
     - high
     - A2 sources and sinks 40 uA or more
     - spe bench vdum_error_mv (one-sided pulses at 40 uA)
     - open: 174 to 211 mV peak (spe bench, one pump a deck, sample 1 at tt and ss_hot; pump_vdum)
   * - L4
     - Jitter from the control path: L(1 MHz) = -77 dBc/Hz at 810 MHz
     - high
     - fixed ring current through its own RC-filtered header; tuning mirror 4:1 or less
     - model bench jitter_ps at tt; make phase-noise
     - shown: 4.32 ps at tt (estimate from the ISF and .noise, sign-off run of fcf5d81; 40.6 before), the loop's rows held at tt, ss_hot and ff_cold with the repaired ring; its drift open (band_drift)
   * - L5
     - Band picked at -40 C for 990 MHz gives 882 MHz at 125 C
     - high
     - ring current that flattens f over temperature, or a stepped vctrl window
     - drift run at tt and ss_hot, 600 and 990 MHz
     - open (band_drift)
   * - L6
     - Monitor reads 1.83 points at sf_cold against 1.5
     - high
     - matched averages of clk and its complement; slower decisions
     - dcm bench at five corners (with the monitors' repair)
     - open (monitor pending)
   * - L7
     - DTC INL read 40 to 48 ps at the default reltol against 25 to 28 at 1e-4
     - medium
     - DTC decks at a stated, small error
     - dtc bench at two tolerances (with the DTC's rework)
     - open
   * - L8
     - Systematic DTC INL 25 to 28 ps inside each 16-code segment
     - high
     - find its seat first; smaller imbalance at higher overdrive
     - threshold-against-code sweep; dtc bench (with the DTC's rework)
     - open
   * - L9
     - Random DTC INL: median 15 ps at 0.3 V over five samples
     - high
     - four times the finger area; binary fingers from the unit
     - dtc bench, five samples a corner (with the DTC's rework)
     - open
   * - L10
     - DTC range 1.625 ns at sf_cold without mismatch
     - high
     - tail about 1.16 times higher at cold
     - dtc bench at sf_cold and fs_hot (with the DTC's rework)
     - open (dtc_range pending)
   * - L11
     - DTC INL 104.5 ps at sf_cold, 0.3 V: first stage not settled from the last decision
     - high
     - equalise oa/ob and la/lb on the trough strobe
     - dtc bench in accumulator order at sf_cold (with the DTC's rework)
     - open
   * - L12
     - The dtc bench feeds ib from an ideal current source
     - medium
     - ge_bias in every deck
     - reading the DTC decks (with the DTC's rework)
     - open
   * - L13
     - Eight of nine slips planted in copies of the figure code pass every test
     - medium
     - known-answer tests for each printed figure (tests/test_*_figures.py); dtc's range and INL and duty's worst duty moved into small functions
     - tests/test_slips.py: fourteen slips in tests/slips/ applied to copies, each must fail its figure's tests
     - shown (14 of 14 caught)
   * - L14
     - No wire capacitance on the inner nets of seven blocks
     - medium
     - estimated wire loads on every block's inner nets
     - reading the netlists
     - ge_cp and ge_pfd carry inner wire estimates; the other blocks open
   * - L15
     - The spe bench holds vctrl through 100 Ohm from an ideal source
     - medium
     - the filter and ge_vco's input on vctrl
     - spe bench: ge_lpf, a wire and ge_vco's input branch on vctrl
     - shown
   * - L16
     - div bench at ss_hot: 14 of 14 miscounts at 990 MHz from misaligned runs
     - medium
     - one run a case: the control script launches the words from the run's own last settling edge
     - div bench at five corners (doc/runs.md, section 5)
     - shown at five corners to 1 GHz (0 miscounts); at sf_cold ge_div counts 8 whatever its word at 1.39 and 1.67 GHz (open)
   * - L17
     - CI takes 77 to 88 of its 120 minutes before more corners, model and logic
     - medium
     - start nearer lock, less work per point, shorter block runs; CI <= 60 minutes
     - .ci/run's time; doc/runs.md section 4
     - open (ci_time): 97 minutes (98 and 112 before), CPU-bound; doc/runs.md section 4
   * - L18
     - The spe bench accepts a pump giving 58% of its current
     - medium
     - a tighter slope check
     - tests/test_spe_measure.py: a 58% pump fails the 25% slope check, now against each pump's own ib
     - shown; six sign-off runs of fcf5d81 fail the check (spe_slope_cause)
   * - L19
     - README commands install nothing; the main job overwrites a committed plot
     - low
     - each command sets itself up; times stated; plots under build/
     - make setup before make lock and make test; the lock plot under build/plots
     - shown
   * - L20
     - The loop bench cannot run a channel below about 890 MHz; --run settle is no choice
     - medium
     - the hold follows the channel; channel and amplitude as arguments
     - benches/loop.py --channel and --amplitude (600 to 1000 MHz, 0.3 to 0.5 V); the hold follows the channel; tests/test_loop_align.py
     - shown
   * - L21
     - At lower channels the settling run starts several ns off, not the 300 ps stated
     - medium
     - reset to the channel's integer part or preload the accumulator
     - loop bench: accumulator preloaded (ge.cosim.preload_state); the settling run prints its first errors
     - shown: the settle run starts at the final channel, 292, 293 and 383 ps at tt, and fails unless its lock window has settled (within 10 ps of the window before: 3.9 ps at tt)
   * - L22
     - The loop's DTC trim search keeps a full scale 2.4% short at 0.3 V
     - medium
     - bracket the target; read at the DTC decks' stated tolerance
     - tests/test_dtc_char.py: the target between two read trims at reltol 1e-4; range switch
     - shown
   * - L23
     - Check run started in lock judges from 20 ps, where signs are random
     - high
     - displace one edge and a later one the other way; judge from 60 ps; at least three of each sign
     - loop bench check run: +500 ps from edge 1, -500 ps from edge 6 (300 before review C21); judged from 60 ps
     - shown at tt, ss_hot and ff_cold (4 lagging, 5 leading judged at each), sign-off run of f2f83c4
   * - L24
     - icp windows of 10 and 20 uA overlap by 10%: bandwidth drifts out of 0.7 to 1.4 MHz
     - high
     - icp in steps of 1.25:1 or less (icp[2:0])
     - icp[2:0], 10 to 40 uA in steps of 1.25:1 or less; model bench bw_mhz
     - not met (loop_bandwidth)
   * - L25
     - Rail-to-rail A1 or A2 with non-LVT pairs leaves vctrl 0.45 to 0.65 V uncovered at sf_cold
     - high
     - LVT pairs sized for 2 mV offset sigma
     - spe bench sweeps vctrl in 50 mV steps at sf_cold and ss_hot
     - partly: sf_cold fails the slope check (static_phase_error)
   * - L26
     - Re-banding in operation: the clock jumps to about 1120 MHz for 270 ns with a slip
     - high
     - no band change in operation; re-band only through a restart
     - drift run: band chosen at one temperature end, lock held at the other
     - open
   * - L27
     - DTC range at sf_cold with a 1.16 times cold tail: 1.39 to 1.73 ns over five samples
     - high
     - size the cold range on the worst sample with margin; an edge at every trim at 0.3 V hot
     - dtc bench at sf_cold and fs_hot, five samples (with the DTC's rework and layout)
     - open
   * - C1
     - Band picked at -40 C, heated to 125 C at the same vctrl: 40 of 401 channels fall outside their band at tt, 62 at ss
     - high
     - finer bands where the channels lie, a tuning current with the fixed part's temperature slope, a search target that leaves room for drift
     - project row band_hold on the oscillator bench at tt and ss_hot
     - shown: band_hold 0 channels lost at tt and ss_hot (osc bench, decks at -40 and 125 C; the former ring lost 10 at tt by the same measurement); the bank stays binary, so its steps are not even (bank_even_steps), and the tuning current has no temperature slope in simulation (band_drift_ring); drift over supply not measured (band_drift); doc/ring_repair.md section 7
   * - C2
     - fout_high at ss_hot 1089.7 MHz, 9% margin; 10 fF more a ring node gives 973 MHz
     - high
     - ring sized for 25% margin at ss_hot with 15 to 20 fF a node; estimates on every inner net
     - osc bench fmax
     - shown: fout_high 1328 MHz at ss_hot with 20 fF of wire a ring node and estimates on every inner net (33 % over 1000, 6.2 % over the 1250 that 25 % margin asks); fout_low 527.8 MHz at ff_cold; least overlap 40.8 % (osc bench at five corners, doc/runs.md section 12); no layout yet
   * - C3
     - loop_bandwidth 0.741 to 1.503 MHz at ss_hot; out at four corners
     - high
     - finer icp steps from about 7 uA, or I_cp following 1/R; K from the segment holding the channel
     - model bw_mhz at five corners
     - shown: ge_bias's ib_cp is VDD/R on R1's resistor type (I_cp R1 within a 1.1 % span over res corners and -40 to 125 C), one table of eight codes in steps of 1.08 to 1.20 (model/icp_table.py; ge_icp generated from it): bw 0.776 to 1.309 MHz at five corners on the pump current's branch (doc/icp_rule.md); the segment K is not built (kvco_segment)
   * - C4
     - ge_vco's input puts 0.29 to 0.60 pF on vctrl; the settle run's stand-in carries 20 fF, the model none
     - high
     - the stand-in and the model's C2 carry ge_vco's input capacitance, fitted per corner by .ac (ge/vctrl_load.py)
     - ge/vctrl_load.py .ac; loop bench; model bench
     - shown: ge/vctrl_load.py (.ac at 1 MHz, flat within 5% from 0.1 to 10 MHz): tt 595 to 291 fF over 0.45 to 1.25 V; the model's C2 adds it, the settling run's ring stand-in carries ge_vco's control path on transistors, the spe bench takes ge_vco_ctrl from the netlist
   * - C5
     - Jitter 4.32 ps at icp 22 uA and a chord K; 6.3 ps at the rule's icp with K at lock and the gate capacitance
     - medium
     - the estimate at the rule's icp
     - model bench jitter_ps at tt
     - shown: 5.99 ps at icp 10 uA (the rule's code), K_vco at lock 296 MHz/V, C2 1.38 + 0.35 pF (model bench at tt; estimate from ISF and .noise)
   * - C6
     - static_phase_error 62.7 to 96.2 ps at sf_cold, 80.3 at fs_hot; the PFD's kit flops, reset path and drivers dominate
     - high
     - a PFD of matched devices with dual-rail outputs; steering switches whose crossing levels do not move with vctrl
     - spe bench at five corners, both-on printed
     - third attempt: a PFD of its own devices with dual-rail outputs (doc/pfd_repair.md): 5.6 to 42.8 ps over 25 samples at the former 10 uA floor; with the V/R pump's floor (7.4 to 7.7 uA at ss_hot) two of 15 samples over 60 (ss_hot 72.1, fs_hot 60.9); the switches' crossing levels still move with vctrl; open (static_phase_error, pump_both_on, pump_vdum)
   * - C7
     - The spe bench reads the offset before its own drivers; three vctrl levels at tt, ff_cold, fs_hot
     - medium
     - offset at ref0/div0; 50 mV steps at every corner
     - spe bench
     - shown: offsets read at ref0 and div0; codes 0 and 7 in 50 mV steps at every corner; both_on_ps and zero_nominal_ps printed with known-answer tests (spe bench)
   * - C8
     - model/analysis.py's LMS differs from ge_lms (trim ceiling, dead zones, failure rule, rng switch)
     - high
     - one constant source; the model steps as ge_lms; a test compares trim paths
     - pytest with RTL and model on one sign sequence
     - shown: one source of the constants (model/lms_rule.py, generated into rtl/ge_lms_pkg.sv by model/gen_ge_lms.py); model/analysis.py's calibrate steps LmsRule, ge_lms's rule edge for edge (dead zones, spread gate, four rail blocks, the one-direction range switch, park at the rail); tests/test_lms_paths.py runs ge_lms under Icarus and the rule on eight sign and residue sequences and compares trim, rng, ofs and the flags at every edge (it fails with LMS_THRESHOLD 11, RAIL_BLOCKS 3, MIN_SPREAD 15 or a ceiling of 190 in the model only, and against the former ge_lms); doc/lms_rule.md
   * - C9
     - The logic bench's plant is typed in; calibration_failure is met by the model's own LMS
     - high
     - the model bench runs ge_ctrl around the plant it measured at each corner
     - model bench at five corners
     - shown: the model bench measures the pump's zero, ofs step and sign threshold at the corner (ge/pump_zero.py), writes the measured plant (ge/plant_io.py) and runs ge_ctrl under Icarus around it (benches/model_logic): lock from reset at N 19.8, 100.8 to 105.9 us, and the calibration failure at N 12.04, cal_fail_flag 1 from range 0's rail at all five corners (development runs, doc/model_logic.md; CI's sign-off run of commit 3d7b9f6: 100.8 to 107.2 us, the flag 1 at all five, doc/runs.md section 4); the functional cases stay on the typed-in plant, which says so (logic_plant)
   * - C10
     - pclk 25 MHz from the crystal: the reference-lost watchdog aliases and holds the start
     - high
     - toggle divided in the clk_ref domain; timeout sized at the slowest pclk; pclk range stated
     - logic bench cases at 25 and 24.9 MHz
     - shown: the toggle divided by 32 in clk_ref on presetn's synchronised reset, so returning edges still release the domain; cases at pclk 10, 24.9, 25 and 100 MHz: no trip in 40 us of lock, a real loss caught within its window at each (logic bench, doc/logic_cases.md)
   * - C11
     - Band 6's top 0.5% under 990 MHz after lock: no loss-of-lock flag; the model held lock with vctrl at 1.254 V
     - high
     - loss of lock on a longer window or a run of one-sided signs; the model's ring voltage clamped
     - logic bench case at 0.5% shortfall
     - shown in the logic bench on the sampled model: the model's ring sees vctrl clipped to the pump's range (tests/test_model.py); ge_lock ends the lock on two cycle slips in 4,096 cycles or signs one-sided for 128 blocks, with the count within +-1, and sets lol and STATUS.lol_fine: a 0.5 % shortfall caught at N 19.8 (8,343 cycles) and 20.0 (336 cycles); not shown on transistors (lol_fine_transistor)
   * - C12
     - CTRL overrides never exercised; no case without a band; integer hold of 2,000 cycles
     - medium
     - override, no-band and 10^5-cycle integer cases
     - logic bench
     - shown: cases for the icp, band and ofs overrides, the trim release from 191 (walks back to 153, never 128), no band at either end of the bank (STATUS.no_band) and a 10^5-cycle integer hold (trim 128, no change); 24 cases, about 5.9 CPU-minutes (logic bench)
   * - C13
     - About 504 of 1,064 flops sit in two bus synchronisers
     - medium
     - request/acknowledge handshakes, one register a bit
     - the flow's area
     - shown at synthesis: a two-phase request/acknowledge handshake (rtl/ge_handshake.sv), held source register, two-flop synchronisers on req and ack, one destination register a bit: the two crossings 264 flops against 504, ge_ctrl 826 flops, 3,411 cells, 36,875 um2 against 1,064, 3,608, 42,851 (make logic-area, yosys read_slang, sky130_fd_sc_hd tt, before the detectors of C10 to C12 were added; doc/logic_area.md); the source register stays because the registers change at any write, so the saving is 238 flops, not 380; the idle modulus is the channel's integer part; the flow's area is open (flow)
   * - C14
     - The committed phase-noise plot reads 42.86 ps (the ring before its repair); the tuning plot shows the first ring
     - low
     - plots from their make targets on the current design
     - make phase-noise, make tuning-plot; reading the plots
     - shown: both plots redrawn from their make targets on the current design
   * - C15
     - CI 97 to 110 of 120 minutes, about 643 core-minutes, CPU-bound
     - high
     - one settling run for lock and the model's step; the divider preset; no diagnostics in CI; nice for block benches; faults on short rows; a CI budget
     - doc/runs.md section 4 and the CI budget (section 10)
     - partly: .ci/run of commit 5c90a40 took 42 minutes on this machine (8 cores, AMD EPYC; 97 for fcf5d81 on the earlier Xeon, not comparable run for run), about 350 core-minutes; the check run without lead-ins, one settling run, the 0.4 V dtc figures and the spe diagnostics out of CI, block benches under nice, a logic fault in place of vco_band_bit; the specification's 30-minute aim is not met (ci_time)
   * - C16
     - dtc_inl 48.3 ps at reltol 1e-3, 27.5 at 1e-4; ib from a DC source in the INL decks
     - high
     - reltol 1e-4 and ge_bias in every deck
     - dtc bench
     - shown: every DTC deck at reltol 1e-4, 100 ps steps, ge_bias feeding ib (code delays within 3.3 ps of reltol 1e-5); the rows stay unmet (dtc_inl, dtc_range)
   * - C17
     - make lock silent for 14 minutes; make logic fails on a clean machine; osc deadlocks with one worker
     - low
     - a line a run; every target sets up; a table of targets and times
     - a fresh clone with an empty HOME; README section 2
     - shown: a log line a characterisation run; every make target sets up; the osc bench's scheduler (tests/test_osc_schedule.py, one to three workers); README section 2's table of targets
   * - C18
     - The loop bench stops in its characterisation near 600 MHz at ss_hot
     - high
     - band ends read settled; a measured point replaces the curve points it contradicts
     - loop bench characterisation at channels across 600 to 1000 MHz at ss_hot
     - shown: band ends read in runs of their own from DC, a measured point replaces the curve points it contradicts (a contradiction over 5 % stops the bench); the characterisation at ss_hot ran at 600, 700, 800, 900, 990 and 1000 MHz (900 MHz once ge_vco's .ac deck ran on KLU; development runs, doc/runs.md section 10)
   * - C19
     - At 990 MHz the DTC sees five codes; at a channel walking every code the lock error at ss_hot reads 94.2 ps
     - high
     - project row lock_all_codes from the model on the measured DTC curve; a transistor run at one such channel
     - model bench lock_error_ps at five corners; make loop-all-codes
     - shown: lock_all_codes 29.7 to 59.7 ps at five corners (model, sign-off run of f2f83c4); the transistor settling run at 830.859375 MHz, ss_hot, read 74.3 ps where the model reads 75.5 (make loop-all-codes)
   * - C20
     - The loop bench runs icp 18 uA where the rule picks 12 uA
     - high
     - icp from the logic's rule on the bench's measured K_vco
     - loop bench log
     - shown: icp from ge_model.icp_code_for on K_vco counted at 0.65 and 1.05 V as ge_band counts it: code 0 (10 uA) at tt and ff_cold, code 2 (15 uA) at ss_hot at 990 MHz (loop bench log)
   * - C21
     - The stated start phases are not what the loop sees; the check run's +300 ps nets -80 ps by edge 5
     - medium
     - per-edge start errors printed; the check run's displacement sized so that each judged cycle clears the threshold
     - loop bench log
     - partly: the check run's displacement is 500 ps (smallest judged error 131 ps) and every edge's start error is logged; the settling run logs its first errors against the model's, and at ss_hot its second edge still reads 57 ps where the model has 199 (the crystal's start; start_phase in signoff/pending)
   * - C22
     - freq_error_ppm cannot fail on its own: 23 ppm with no pump current
     - medium
     - the frequency step at the settling run's start, so the row measures acquisition
     - settling run with the pump held off
     - shown: the frequency step at the settling run's start; with the pump held off (`--pump-off`, development) freq_error_ppm reads 10,128 ppm at tt
   * - C23
     - The DTC's first stage lags 0.93 ns and the lag bows with code (the 16-code sawtooth)
     - high
     - a first stage of 0.2 ns lag or less, its common-mode load outside the signal path
     - dtc bench; .dc and .ac at each code's threshold
     - open (dtc_inl; the DTC's rework)
   * - C24
     - Static INL 32 ps from graded fingers; the carry 111 to 112 steps -19.7 ps
     - high
     - binary fingers from the thermometer's unit; an ungraded thermometer
     - dtc bench at three corners
     - open (dtc_inl; the DTC's rework)
   * - C25
     - sf_cold, 0.3 V: INL 104.5 ps; code 64 reads 1230 to 1341 ps after different codes
     - high
     - a strobe timed from the rising edge or a fixed phase of the sine
     - dtc bench in accumulator order at sf_cold
     - open (dtc_inl; the DTC's rework)
   * - C26
     - Cold range: static full scale at 0.5 V, trim 255, 1.505 ns at sf_cold; cascodes in deep triode
     - high
     - a cold tail about 1.45 times higher; cascodes out of triode
     - dtc bench at sf_cold, five samples
     - open (dtc_range)
   * - C27
     - INL of 10 ps is out of reach of today's stages: the bow alone is about 25 ps
     - high
     - stages 5 to 8 times faster, unit-built fingers, the strobe of C25
     - the DTC's rework, recorded as attempts
     - open (dtc_inl)
   * - C28
     - Monitor at sf_cold, 1 GHz, 40%: 1.83 points; an area reading, and ge_obuf's output never read
     - high
     - slice clk_out at VDD/2 and read it twice, inputs straight then swapped
     - dcm bench at five corners with ge_obuf's settled output
     - open (monitor)
   * - C29
     - Averaging clk and its complement reads the duty before the drivers: +8.03 points on an ideal pair
     - high
     - the swapped reading of C28 through one path
     - scratch runs of both forms
     - open (monitor)
   * - C30
     - The averager is still moving at the decisions (about 30 ns)
     - medium
     - decisions 65 ns or more apart and 180 ns after a start or a swap
     - dcm bench; averager settling run
     - open (dcm_settle)
   * - C31
     - Comparator offset sigma 5.6 mV, never sampled
     - medium
     - the swapped reading cancels it
     - dcm bench with samples
     - open (monitor)
   * - C32
     - Quantisation up to 0.26 points with six bits
     - medium
     - seven bits
     - dcm bench
     - open (monitor)
   * - C33
     - (plan) a 5-bit band bank proposed for C1 against the specification's 4-bit bank
     - high
     - a 4-bit bank with even steps, the unused slow bands moved up
     - osc bench; band_hold
     - open (band_drift)
   * - C34
     - (plan) one settling run counted as a CPU saving
     - medium
     - the step at t = 0, the run sized at the rule's icp, its cost recorded
     - loop bench times (doc/runs.md)
     - shown: one 5.0 us settling run (settled 2.40 to 3.90 us after its first edge in 6 us runs) costs 16 to 19 CPU-minutes a corner against 25 to 30 for each of the former settle and step runs
   * - C35
     - (plan) windowed DTC decks checked only at tt and sf_cold on today's circuit
     - medium
     - windows rebuilt from the new strobe and checked on the extracted netlist at five corners
     - dtc bench; the flow's routed delays
     - open (dtc_layout)
   * - C36
     - (plan) watchdog timeout sized at the slowest pclk trips at the fastest
     - high
     - count from the fastest pclk; cases at both ends of the pclk range
     - logic bench
     - shown: the count of 100 pclk cycles against 67 needed at 100 MHz; pclk 10 to 100 MHz stated in the register section; ref_lost 9.7 to 10.4 us after the last edge at 10 MHz; cases at both ends (logic bench)
   * - C37
     - (plan) CI caps that did not cover their own benches
     - medium
     - a CI budget a bench, at most 90 minutes at the end
     - .ci/run's time against the budget (doc/runs.md section 10)
     - shown: the budget in doc/runs.md section 11 (645 core-minutes and 9 minutes of faults at the end of the specification, 90 minutes on 8 cores)
   * - C38
     - Divider over 2 ns ahead: ge_pfd's flops cleared at their clocks' falls, pumped up; the loop ran away above its channel
     - high
     - each flop holds its state until the reset
     - pfd bench (pfd_frequency, five corners); fault pfd_clear_at_fall
     - shown

Results on the current design
=============================

The figures below come from runs of the project's benches on the schematic, named with each
finding. Rows still unmet stand in signoff/pending.

.. list-table:: Results
   :header-rows: 1
   :widths: 6 94

   * - id
     - what the run showed
   * - R1
     - tests/test_accum.py: with code = 127 - r[23:17] the PFD time error stays within one code step at N = 19.8, 19.3 and 12.04; the reversed polarity, planted on a copy, spreads over more than one T_out and is caught. The behavioural loop (make loop-behavioural) locked at 990 MHz within 8.6 ps with the RTL in d_cosim; the settling run with the DTC, PFD, pump, filter and bias on transistors locked within 35.5 ps and 6.1 ppm at tt (CI's sign-off run of commit 01c5bd9, and `make lock`).
   * - R2
     - benches/div.py at tt: every cycle counted right with the word changing every cycle (12/13 at 600 MHz, 19/20 at 990 MHz, random 8 to 31 at 2 GHz); ge_div loads all five bits at one strobe two input periods before its output edge, and a word launched during a cycle sets the next one. The loop's check run compares each count with the accumulator's word: 0 of 10 miscounts at tt on transistors (`loop.py --run check`, commit 87cace3); its correction signs are not all right yet (loop_check in signoff/pending).
   * - R4
     - benches/div.py at tt: random 15/16 runs of one to three cycles at 780 MHz, no miscount; the bypassed cell is held and re-enters in a defined phase.
   * - R5
     - dtc bench in CI's sign-off run of commit 01c5bd9 (five mismatch samples a corner): range 2.14 to 2.25 ns (tt), 2.87 to 3.05 (ss_hot), 1.83 to 1.89 (ff_cold), 2.83 to 2.96 (fs_hot) at 0.5 V and the largest trim, with the DTC's own input bias at 0.78 VDD; 1.29 to 1.61 ns at sf_cold, not met there (signoff/pending).
   * - R6
     - dtc bench in the same run: edges_missing_max_trim_0v3 = 1 in four of 25 samples, and at fs_hot the 0.3 V full scale at the largest trim reads near zero: not yet met (dtc_edge_every_trim in signoff/pending); the loop's DTC search at 0.4 V, tt, picks trim 123 (rng high).
   * - R7
     - spe bench in CI's sign-off run of commit 01c5bd9, first mismatch sample of each corner: the ofs code that centres the sign latch on the pump's zero-charge point is -12 to +41 at tt, ss_hot, ff_cold and sf_cold, but rails at +63 at fs_hot for 10 and 20 uA; the sign latch's threshold sits 53 to 148 ps from the zero-charge point. Not met at fs_hot (ofs_range in signoff/pending).
   * - R9
     - dtc bench: largest trim step 0.57 % (tt), 0.92 % (ss_hot) against 0.5 %; INL at the 1.0 ns trim 22.4 ps (tt). Not yet met.
   * - R10
     - osc bench at all five corners in CI's sign-off run of commit 01c5bd9, with the bank sized from them: 235 to 413 MHz at the bottom, 1072 to 1725 MHz at the top, least overlap 28.9 % (ss_hot).
   * - R11
     - make loop-timing, 100 ns of the whole transistor deck on KLU: 14.0 minutes at tt and 12.3 minutes at ss_hot with a clean-clone .ci/run beside it (doc/runs.md, section 1), so the 5.6 us step run would take 11 to 13 hours a corner; the two-run form is CI's path, and the sign-off run in a clean clone took 88 minutes (doc/runs.md, section 4).
   * - R13
     - the duty bench drives ge_obuf from ge_vco itself; the loop bench presets the 990 MHz trim from its own DTC search.
   * - R14
     - dtc bench: INL 27.9 ps (tt), 37.0 ps (ff_cold), 38.3 ps (ss_hot) without mismatch at reltol 1e-4, with graded fingers, down from 75 and 197 ps in the first cut; 37 to 57 ps with mismatch at tt, ss_hot and ff_cold and 90 to 416 ps at sf_cold in CI's run. Not yet met: the slicer's gain changes with code.
   * - R15
     - dtc bench at tt, 0.3 V: least full scale 1.51 ns with rng low and 0.72 ns with rng high, so rng reaches the 1.0 ns of 1000 MHz.
   * - R17
     - ge_pfd retimes sign on the falling edge of ref; its latency is fixed at half a reference cycle.
   * - R20
     - the loop's settling run runs 5.0 us with the frequency step at its start and fails unless its lock window's mean error lies within 10 ps of the window before (0.1, 1.3 and 3.1 ps at tt, ss_hot and ff_cold, sign-off run of f2f83c4), so model_error_pct and freq_error_ppm are read on the step's acquisition; the dcm bench reads at 600 and 1000 MHz with clk_out's load; the spe bench covers every icp.
