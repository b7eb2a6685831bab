# The LMS: one rule for the logic and the model

ge_lms (rtl/ge_lms.sv) trims the DTC's full scale and centres the lock point; the model's
figures spur_dbc, lock_error_ps and cal_fail_flag rest on the same loop in the model
(model/analysis.py, calibrate). Until this change the two were separate implementations that
differed (doc/failures.md): the model stepped trim 0 to 255 against the register's ceiling of
191, had no dead zones, no spread gate, no rail count, no range switch and no cal_done, and
flagged cal_fail at trim 255. They now share one source and one rule.

## 1. One source

model/lms_rule.py holds the constants; model/gen_ge_lms.py writes rtl/ge_lms_pkg.sv from them
(`python3 model/gen_ge_lms.py`, `--check` compares), and ge_lms takes its parameter defaults
from that package. ge_ctrl passes TRIM_CEILING and SAFE_TRIM of its own and holds the range-1
threshold in `rng_start`; a test (tests/test_lms_paths.py, test_ge_ctrl_passes_the_same_constants)
fails when those differ from the rule's.

| constant | value | what |
|---|---|---|
| BLOCK_LOG2 | 6 | 64 decisions a block; one step of ofs and of trim a block at most |
| OFS_THRESHOLD | 12 | ofs holds while the sum of (2 sign - 1) over a block lies within +-12 |
| LMS_THRESHOLD | 12 | trim holds while the sum of (2 sign - 1) x h lies within +-12 (h = +1 for r[23], else -1) |
| MIN_SPREAD | 16 | trim is frozen unless r[23] is high 16 to 48 times in the block |
| RAIL_BLOCKS | 4 | blocks at a rail with the sum still pushing before a range switch or cal_fail |
| SETTLED_BLOCKS | 8 | quiet blocks in a row (no trim step) before cal_done |
| TRIM_CEILING | 191 | highest trim the LMS steps to, in both ranges |
| SAFE_TRIM | 128 | trim after load and after a range switch |
| RNG_START_N | 18 | range 1 (half scale) after load from N = 18 (ge_ctrl: fcw[28:24] >= 18) |
| OFS_MIN, OFS_MAX | -64, 63 | ofs[6:0], two's complement; ofs_rail beyond them |

## 2. The rule

`LmsRule` is ge_lms edge for edge: sign through two flops, r[23] through four, so that a
block's pair at edge e is the sign input of edge e - 2 with the residue input of edge e - 4
(the RTL's pairing of a PFD edge's sign with the residue that set its code); block sums that
include the edge's own pair; at the block's end the lock-point decision (ofs up on more ones,
ofs_rail at -64 and 63, centred after a quiet block and cleared by two steps the same way) and
the gain decision (spread gate, dead zone, rail count, switch, cal_fail, cal_done); overrides
of trim with rng and of ofs tracked into the state, so that a release goes on from them; load
clears the state but not the pipeline flops, as in the RTL.

The range switch. Range 0 is full scale, range 1 half. At a rail with the sum still pushing
for RAIL_BLOCKS blocks, ge_lms takes the other range once at SAFE_TRIM, but only where it
moves full scale the way the sum pushes:

| where | other range | then |
|---|---|---|
| range 1 too short at trim 191 | range 0 (longer) | switch once to range 0 at 128 |
| range 0 too long at trim 0 | range 1 (shorter) | switch once to range 1 at 128 |
| range 0 too short at trim 191 | range 1 is shorter still | cal_fail at once, held at range 0, 191 |
| range 1 too long at trim 0 | range 0 is longer still | cal_fail at once, held at range 1, 0 |
| after the switch, at a rail | | cal_fail, held at that rail |

Before the fix ge_lms switched at whichever rail it met: at N < 18 (range 0) with a full
scale too short it tried range 1, which can only be shorter, railed there too and parked at
range 1, trim 191 after cal_fail, the worse of the two settings. Now the failure holds the
rail where it was found, and since the switch only goes the helping way that rail is the
longest (range 0, 191) or the shortest (range 1, 0) full scale the register reaches; only if
the two ranges left a gap would it hold the second range's side of the gap.

The model uses the rule in `analysis.calibrate`: one `LmsRule.edge` a model cycle, with the
residue of that cycle's PFD edge and the sign of the edge two cycles before; the rule's trim,
rng and ofs drive the next cycle. `lock_trim` (the start of the lock scan) takes the ranges in
the same order and the same one way; `lock_scan` and `spur_scan` fail a channel that ends in
cal_fail. calibrate's start trim, range and ofs stand for the state the logic's search would
have reached (its range switch counted as taken when the range is not the one N starts in);
a start above the ceiling is refused, as no step of the LMS reaches it.

## 3. The test that compares them

tests/test_lms_paths.py compiles rtl/ge_lms_pkg.sv, rtl/ge_lms.sv and
tests/cases/lms_paths_tb.sv with iverilog -g2012 (a missing iverilog or vvp fails the test).
The bench reads one line of inputs an edge (load, rng_start, the enables, sign, residue, the
overrides), applies it on the falling edge and writes trim, rng, ofs, cal_fail, centred,
ofs_rail and cal_done 1 ns after the rising edge, then "END count". The same lines go through
`LmsRule`; every output must agree at every edge. The sequences come from a toy plant closed
around the model's rule (full scale linear in trim in each range, sign from (full scale / T -
1) x (r - 1/2), the lock point's offset against ofs and Gaussian noise, fixed seeds) and are
replayed to both:

| case | edges | what the RTL's outputs must also show |
|---|---|---|
| converge | 3,840 | range 0 from 128 to 100 within 2, one step a block at most, ofs at 5 within 1 |
| rail_up_rng0 | 5,120 | N < 18, too short: trim 191 at edge 4,032 (63 blocks), cal_fail 4 blocks later, range 0 throughout |
| rail_up_rng1 | 6,720 | N >= 18, range 1 too short: 191, then range 0 at 128, parked at 125 within 2, no cal_fail |
| rail_down | 10,880 | range 0 too long: trim 0, then range 1 at 128, parked at 150 within 2 |
| rail_down_rng1 | 8,960 | range 1 too long: cal_fail at trim 0, range 1 throughout |
| no_spread | 1,920 | fraction 0: trim frozen at 128, cal_done, ofs to -6 within 1 |
| overrides | 4,480 | trim 170 and range 1 held over 10 blocks, ofs -16 over 4, released mid-block: the LMS goes on from 170 in range 1; lms_enable low for 4 blocks: no step; lockpt_enable low for 40 edges |
| fuzz | 60,000 | random segments of bias, residues (random, accumulator, near-integer), overrides at and near the rails, enables, loads: cal_fail, ofs_rail, centred, cal_done and both ranges all reached |

Run at commit time: all eight cases agree at every edge (21 tests, 4.1 s). The test fails on
a planted difference: with LMS_THRESHOLD 11 in model/lms_rule.py only (the package not
written again) the cases converge (edge 2,048: RTL trim 100, model 99), rail_up_rng1 (edge
5,696) and fuzz (edge 5,615) part, and the package check fails; RAIL_BLOCKS 3, MIN_SPREAD 15
and a ceiling of 190 in the model are each caught too (test_a_planted_difference_is_caught).
With the former ge_lms (switch at any rail) against the fixed rule, rail_up_rng0 parts at
edge 4,288 (RTL: range 1, trim 128; rule: range 0, 191, cal_fail), rail_down_rng1 at 8,448
and fuzz at 40,228.

The logic bench's case test_cal_fail_large_reference (602 MHz, full scale 0.3 of the typed-in
plant's) now asks for what the fixed rule does: range 0 throughout, trim up by one a block at
most, 191 from its first arrival on, cal_fail read 4 to 6 blocks after it, the TRIM register
at 191 in range 0. `python3 benches/logic.py` (Icarus, seed 1): 14 cases, 0 failures, trim 191
from cycle 63,496 and cal_fail read 262 cycles later (2.0 wall minutes, 2.0 CPU minutes).
With the former ge_lms the same bench fails this case alone ("rng left range 0").

## 4. The trim ceiling against the dtc bench's runs

TRIM_CEILING 191 stands for the trim above which ge_dtc loses edges at 0.3 V. CI's run of
a9701d8 (dtc bench, reltol 1e-4, 100 ps step at most, five corners, five mismatch samples
each) measured full scale at trims 0, 64, 128, 192 and 255 of range 0 and trims 0 and 255 of
range 1 at 0.3 V (its row edges_missing_max_trim_0v3 counts missing edges at trim 255 of
range 0 only), and at 0.5 V trims 0 to 255 of range 0:

| corner | 0.3 V, range 0 | 0.3 V, range 1 (0, 255) | 0.5 V |
|---|---|---|---|
| tt | all five trims rise in all samples | all samples | all rise |
| ff_cold | all rise | all samples | all rise |
| sf_cold | sample 2: 0.027 ns at 192, -0.004 at 255 (not the DTC's edges); others rise (sample 5: 1.491 to 1.546 ns from 192 to 255) | all samples | all rise |
| ss_hot | samples 1, 3, 4, 5: no edge at 192 and 255 (nan, counted 1); sample 2: no edge at 128 and 192, 0.009 ns at 255 (counted 0) | sample 2: about 0 ns; others rise | all rise |
| fs_hot | sample 1: 0 ns at 192 and 255; samples 2 to 5: 1e-3 ns at 255 (counted 0) | about 0 ns in every sample | all rise |

So at 0.3 V trim 192 loses its edges at ss_hot (four samples) and gives no true edge at
fs_hot (sample 1) and sf_cold (sample 2); trim 128 already fails at ss_hot sample 2. No trim
between 128 and 192 was run, so whether 191 keeps its edges at every corner is not known, and
these data do not place a lower ceiling either; TRIM_CEILING stays 191 until a sweep between
128 and 192 at 0.3 V (ss_hot, fs_hot, sf_cold, every sample) places it. The DTC's
full scale at 0.3 V never asks for a trim near the ceiling (tt: trim 23 at 600 MHz), but
SAFE_TRIM 128, where every start and range switch begins, had no edge at ss_hot sample 2.
