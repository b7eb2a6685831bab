# ge_ctrl: logic area on sky130_fd_sc_hd

## How it is measured

`make logic-area` (a few seconds): Yosys 0.69 reads every file in rtl/ with its built-in
read_slang (top ge_ctrl), runs `synth -flatten`, maps flops with `dfflibmap` and logic with `abc`
to the kit's sky130_fd_sc_hd__tt_025C_1v80 Liberty under PDK_ROOT, leaving out the flow's dont-use
cells (lpflow_*, probe_*: ORFS's sky130hd DONT_USE_CELLS), and prints the cells, the flops (every
df*/dl* cell) and the cell area from `stat -liberty`. It is synthesis only: no placement, buffering,
clock tree, fill or timing repair, so a flow run reads somewhat more (ORFS's synthesis read 3,845
cells and 46,200 um2 for the design before this change, ../shared/tool-notes.md).

## Before and after the handshake (review C13)

| ge_ctrl | cells | flops | cell area (um2) |
|---|---|---|---|
| bus crossings by agreeing samples (four flops a bit), commit fe575c7 | 3,608 | 1,064 | 42,851 |
| request/acknowledge handshake (rtl/ge_handshake.sv) and the accumulator's held word | 3,411 | 826 | 36,875 |
| change | -197 (-5.5 %) | -238 (-22 %) | -5,976 (-13.9 %) |

The handshake alone (826 flops, 36,788 um2) was measured before the accumulator's change; the
accumulator's held word adds no flop and 87 um2 of logic.

The two crossings on their own (same script, each module as top, every bit live):

| crossing | bits | four flops a bit: flops, um2 | handshake: flops, um2 |
|---|---|---|---|
| configuration, pclk -> clk_ref | 57 | 228, 7,022 | 120, 4,494 |
| status, clk_ref -> pclk | 69 | 276, 8,504 | 144, 5,395 |
| both | 126 | 504, 15,526 | 264, 9,889 |

The handshake takes two registers a bit (the source's held word and the destination's) and six
flops of handshake a crossing: 2 W + 6. The review's estimate of about 380 flops saved assumed one
register a bit; neither side can do without its own here. The configuration's source, the APB
registers in ge_regs, changes at any write with no wait state (pready is tied high), and the status
fields change on any clk_ref edge, so a destination reading them directly could take a word being
written. The destination register is needed because both sides read their word on every cycle
(ge_regs's sticky flags, the sequencer's run and channel). A further 57 flops would go if ge_regs
held its configuration registers, with wait states, while a request is up; not done.

## Latency of each crossing

From the edge that changes the source word to the destination edge that loads it, T_s and T_d the
source and destination periods (the bounds of rtl/ge_handshake.sv): 2 T_d + T_s at the soonest,
6 T_d + 3 T_s at the latest; one handshake lasts 2 T_d + 2 T_s to 3 T_d + 3 T_s.

| crossing | bound | read in tests/test_handshake.py (400 words, seed 7) | four flops a bit, for comparison |
|---|---|---|---|
| configuration, pclk 10 ns -> clk_ref 20 ns | 50 to 150 ns (2.5 to 7.5 clk_ref, 5 to 15 pclk) | 61.3 to 131.3 ns (exactly 2:1); 58.6 to 135.8 ns (clk_ref 19.7 ns) | about 3 to 4 clk_ref |
| status, clk_ref 20 ns -> pclk 10 ns | 40 to 120 ns (4 to 12 pclk, 2 to 6 clk_ref) | 41.3 to 101.3 ns (exactly 2:1); 38.5 to 108.1 ns (pclk 9.7 ns) | about 3 to 4 pclk |

(Read from a change launched 1 ns after a source edge; the bounds there are 1 ns less.) A source
word that changes twice or more within one handshake is read once, at the next request: the last
value wins and the ones between are never seen. Every status word is one clk_ref edge's snapshot.

## Runs

All on this machine, 22 December, one process each:

- `make logic-area`, before and after: about 3 s each.
- `python3 benches/logic.py` with the handshake and the old accumulator: cases 14, failures 0,
  unknown_outputs 0; 2.3 CPU minutes, 2.3 minutes wall.
- the same with the accumulator's held word: cases 14, failures 0, unknown_outputs 0; 2.4 CPU
  minutes, 2.4 minutes wall. Lock times, bands, trims and gain errors are those of the run of
  fe575c7 (same bench, same seed); the reference-loss case ends 350 ns later and the cases after it
  shift by that.
- the logic bench with each planted fault applied to this design: logic_band_nearer, failures 1
  (test_band_search_600), 2.0 CPU minutes; logic_lms_latency, failures 3 (the three LMS cases),
  2.3 CPU minutes; both patches still apply (`git apply --check`).
- the modulus the bench's plant sees around the release at N = 12.3 (a throwaway cocotb test on the
  bench's helpers, not committed): fe575c7 gives 16, 16, 16, 16, 20, 20, 20, 12, 12, ... and this
  design 16, 16, 16, 16, 12, 12, 12, 12, ...

Not done: no flow run (placement, route, timing), no power figure (the flops removed are about 22 %
of the logic's flops and carry the clock's load, but no power was estimated), no SDC: the
crossings' comment blocks in rtl/ge_ctrl.sv and rtl/ge_handshake.sv name the synchroniser flops and
the held paths for it.
