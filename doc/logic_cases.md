# The logic bench's cases for the watchdog, loss of lock and the bench's gaps

Review findings C10, C11, C12 and C36. The bench is `python3 benches/logic.py`: ge_ctrl's RTL in
Icarus 13.0 under cocotb 2.0.1 (seed 1), closed around the sampled loop model (model/ge_model.py)
on the typed-in plant tests/cases/logic_plant_typical.toml. Every figure below is a model figure
(RTL around the sampled model, no transistor run): the model integrates the ring's phase by
four-point Gauss-Legendre on sub-intervals of at most 0.5 ns and places each divider edge by
Newton steps to 1e-16 s; the simulator's step is 1 ps. The figures are those of the run of commit
183fc42 (23 cases, failures = 0, unknown_outputs = 0; the run of f5a1f1a gave the same figures); a case's cycle counts move by a few with the
cases' order, since each case's model starts from the simulator's time at its start.

## Cases added or changed

| case | what it checks | result |
|---|---|---|
| test_watchdog_pclk_10mhz | pclk at 10 MHz (the slowest stated): no watchdog trip from the start to 2,000 cycles (40 us) after lock; with the reference stopped, starved within (100 + 2) pclk periods less 31 reference periods and (100 + 3) pclk periods of the last edge; the returning edges clear starved and release the clk_ref domain (state 8, the ring's wait) | 0 trips; starved 9,797 ns after the last edge (window 9,578 to 10,302 ns) |
| test_watchdog_pclk_25mhz | the same at 25.000 MHz, a pclk from the reference's crystal | 0 trips; starved 3,678 ns (3,458 to 4,122) |
| test_watchdog_pclk_24p9mhz | the same at 24.90 MHz (40.160 ns) | 0 trips; starved 3,655 ns (3,474 to 4,138) |
| test_reference_loss | now at the fastest stated pclk (100 MHz): no trip over 40 us in lock, starved in its window, then as before (DTC at code 64 and the safe trim, relock after the ring's wait, ref_lost sticky and W1C) | 0 trips; starved 441 ns (398 to 1,032) |
| test_loss_of_lock | as before; lol_fine must stay clear (the count sees a 15 % loss) | passes |
| test_loss_of_lock_small | N 19.8 locked in band 6; every band slowed in 6 steps of under 1 % (256 cycles apart) until band 6's top is 0.5 % under 990 MHz; lol and lol_fine within 8,192 + 2,000 cycles of the last step; from the model's divider edges, every window of 128 cycles at every start within +-1 until the loop is held; relock in a faster band; lol_fine sticky and W1C | lol 8,343 cycles after the last step (the one-sided signs); windows off by 1 at most; relock in band 5 |
| test_loss_of_lock_small_integer | the same at N 20.0 (band 5, 13 steps); lol within 4,096 cycles | lol 336 cycles after the last step (two cycle slips); windows off by 1 at most |
| test_no_band | every band 45 % slow from the start (band 0's top 913 MHz against 990): the search ends at band 0, the acquire runs 8,192 cycles, then no_band and lol set, locked and freq_lock clear, a new search, the next release again at band 0 with no_band held | no_band 8,211 cycles after the release |
| test_no_band_fast | the other end: every band 60 % fast at N 12.0 (band 15 starts at 640 MHz against 600): the search ends at band 15, the same checks | no_band 8,210 cycles after the release |
| test_ctrl_overrides | BAND 5 forced from the start (the search counts the forced band, so its own result is band 15): band 5 on the output from 16 cycles after the start, BAND reads 5, lock at band 5's vctrl; in lock ICP and OFS forced (icp 0, ofs 20 codes above its value): on the outputs for 256 cycles, read back, freq_lock held; released: icp back to the rule's code, ofs from the forced value (within 1) walking back; band released: the output shows the search's band, lol, a new search and relock in the nearest band | icp 5 forced 0; ofs 7 forced 27, 21 to 27 over 512 cycles after the release; relock |
| test_trim_release | N 19.8 in tracking; TRIM 191 forced with the range in use: 191 on the output for 256 cycles and read back; released: the first trim after the release is 191, never below the settled value less 3, never rising, and back within 2 of it | settled 151.1; back within 2 in 2,432 cycles, 153 to 191, locked |
| test_integer_channel | N 20.0: 10^5 cycles in lock (was 2,000) with STATUS read every 5,000: locked, no cal_fail, lol or lol_fine; trim and rng never change | 100,030 cycles, 20 reads, trim 128 throughout, 0 changes |
| test_release_above_channel | N 18.8 from reset: ge_band picks band 6 (961.7 MHz at 0.85 V, above 940 MHz), so the loop is released with the ring fast and the divider leading; it must lock within the other bring-ups' budget, on the same band, vctrl within 50 mV of band 6's point | locks 649 cycles after the release, vctrl 0.757 V, the last 128 cycles at 940.001 MHz (the run of commit e920c10's tree, 24 cases, 355 s; doc/runs.md section 14) |
| test_startup_from_reset | also no_band and lol_fine clear after lock | passes |
| lms cases | also lol and lol_fine clear in tracking | pass |

## The model's ring voltage

model/ge_model.py: the ring sees vctrl clipped to the pump's range [v_low, v_high] wherever the
Loop reads its frequency (the cycle's phase, the edge's Newton steps, the first edge, the pairing's
extrapolation and f_out). tests/test_model.py: with vctrl held at 1.40 V and no pump current the
ring runs at f(1.25 V) (f_out to 1e-12, the divider's rate to 1e-6); with a band whose top is 0.5 %
over the channel the loop locks at N 20.0 and 19.8 (3,000 edges in 3,000 cycles, error under
10 ps); 0.5 % under, the capacitor's voltage passes 1.26 V while f_out never exceeds the top, the
integer channel's divider keeps 2,985 of 3,000 edges and the fractional channel's keeps all of them
with the reference 3 ns or more ahead on average (the case that ge_lock's one-sided signs catch).
All three tests fail on the model before the clamp.

## Listed misses

benches/logic/cases.py holds MISSES = {case: reason}; benches/logic.py counts in failures only the
failed cases not listed, prints a listed miss that failed on stderr with its reason, and prints a
listed miss that passes so that its row is removed (ge.logic_results.split_misses, four tests in
tests/test_logic_results.py). The list is empty: every case passes.

## The planted faults

On copies of 183fc42 with each patch applied (`git apply --check` passes; the patches' context is
unchanged), one run each: logic_lms_latency fails 4 cases of 23 (the three LMS cases and
test_trim_release; 328 s CPU), logic_band_nearer fails 3 (test_band_search_600, test_ctrl_overrides
and test_no_band, where the farther band 1 is kept; 305 s CPU); failures = 0 without them. The
same held on f5a1f1a (22 cases).

## Cost

The run of 183fc42 took 320.2 s CPU (5.3 CPU-minutes) and 5.3 minutes wall for 23 cases and
6.11 ms of simulated time; before these cases, 14 cases took 124 s CPU. The 10^5-cycle integer
hold alone takes 93 to 95 s (about 1,120 reference cycles a second); the other cases run at 470 to
1,270 cycles a second (simulated time over wall time, the CPU busy throughout), the slower the
later they run in the simulator (cause not found; the drivers' histories are not it). Two changes
kept the total near 5 minutes: the plant reads the DUT's outputs from their bit strings (cocotb's
per-bit check took a fifth of the time; the run before it took 504 s CPU), and the integer hold
runs last, since the cases after it ran about two times slower.
