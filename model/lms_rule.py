# ============================================================================
# lms_rule.py: the lock-point loop and the trim LMS, one edge of clk_ref a step
# ============================================================================
"""The one source of ge_lms's constants, and the rule that rtl/ge_lms.sv implements.

rtl/ge_lms_pkg.sv is written from the constants below by model/gen_ge_lms.py;
model/analysis.py (calibrate) steps LmsRule once a reference cycle. LmsRule
is ge_lms edge for edge: the same flops, the same sums and the same decisions
taken at the same edges, so that its trim, rng, ofs and flags follow the RTL's
code for code (tests/test_lms_paths.py runs both on the same inputs).

The rule, every block of 2^BLOCK_LOG2 edges:
- lock point: the sum of (2 sign - 1) beyond +-OFS_THRESHOLD steps ofs by one
  (up on more ones: a higher ofs brings the divider's edge earlier); ofs_rail
  when it would step beyond OFS_MIN or OFS_MAX; centred after a block inside
  the dead zone, cleared by two steps the same way;
- gain: the sum of (2 sign - 1) x h, h = +1 for the residue's top bit set,
  beyond +-LMS_THRESHOLD steps trim by one (down on a positive sum), only
  while h has spread (MIN_SPREAD to 2^BLOCK_LOG2 - MIN_SPREAD highs in the
  block); SETTLED_BLOCKS quiet blocks in a row set cal_done;
- rails: RAIL_BLOCKS blocks in a row at a rail (TRIM_CEILING or 0) with the
  sum still pushing beyond it take the other range once, and only where
  it helps: range 1 (half scale) too short at the ceiling -> range 0 at
  SAFE_TRIM; range 0 (full scale) too long at trim 0 -> range 1 at SAFE_TRIM.
  Otherwise cal_fail, and the setting stays at that rail: too short ends at
  range 0's ceiling, too long at range 1's trim 0, the longest and the
  shortest full scale the register reaches.
"""

# ---------------------------------------------------------------- constants
BLOCK_LOG2 = 6          # decisions summed before a step: 64
OFS_THRESHOLD = 12      # lock-point dead zone: |sum of signs| <= 12 of 64 holds ofs
LMS_THRESHOLD = 12      # LMS dead zone: |sum of sign x h| <= 12 of 64 holds trim
MIN_SPREAD = 16         # h must be high 16 to 48 times in 64, else trim is frozen
RAIL_BLOCKS = 4         # blocks at a rail, still pushing, before a switch or cal_fail
SETTLED_BLOCKS = 8      # quiet blocks in a row before cal_done
TRIM_CEILING = 191      # highest trim the LMS steps to: ge_dtc lost edges from 192 at 0.3 V
                        # (ss_hot); 128 to 192 not measured (doc/lms_rule.md, section 4)
SAFE_TRIM = 128         # trim after load and after a range switch
RNG_START_N = 18        # ge_ctrl starts in range 1 (half scale) from N = 18 (fcw[28:24] >= 18)
OFS_MIN = -64           # ofs[6:0], two's complement
OFS_MAX = 63

BLOCK = 1 << BLOCK_LOG2
SIGN_FLOPS = 2          # sign_meta, sign_sync
HALF_DELAY = 4          # half_delay[3:0]: r[23] four edges behind, paired with sign_sync


def start_range(n):
    """rng after load for an N (ge_ctrl's rng_start: fcw[28:24] >= RNG_START_N)."""
    return 1 if int(n) >= RNG_START_N else 0


def _ofs_code(value):
    """ofs_override[6:0] as the signed ofs it loads."""
    value = int(value) & 0x7F
    return value - 0x80 if value & 0x40 else value


class LmsRule:
    """ge_lms, one rising edge of clk_ref per edge().

    Inputs held between edges as attributes (the module's ports of the same
    names): lockpt_enable, lms_enable, trim_override_en, trim_override,
    rng_override, ofs_override_en, ofs_override (a 7-bit code or a signed
    value). edge(sign, half, load, rng_start) clocks the module once: sign is
    the sign port, half the residue's top bit (residue[23]). The outputs
    trim, rng and ofs are the module's, overrides muxed in as in the RTL.
    """

    def __init__(self, trim_ceiling=TRIM_CEILING, safe_trim=SAFE_TRIM,
                 lms_threshold=LMS_THRESHOLD, ofs_threshold=OFS_THRESHOLD,
                 min_spread=MIN_SPREAD, rail_blocks=RAIL_BLOCKS,
                 settled_blocks=SETTLED_BLOCKS):
        self.trim_ceiling = int(trim_ceiling)
        self.safe_trim = int(safe_trim)
        self.lms_threshold = int(lms_threshold)
        self.ofs_threshold = int(ofs_threshold)
        self.min_spread = int(min_spread)
        self.rail_limit = int(rail_blocks)
        self.settled_limit = int(settled_blocks)
        self.lockpt_enable = True
        self.lms_enable = True
        self.trim_override_en = False
        self.trim_override = 0
        self.rng_override = 0
        self.ofs_override_en = False
        self.ofs_override = 0
        self.reset()

    # ------------------------------------------------------------ state
    def reset(self):
        """rst_n low: every flop to its reset value (rng 0)."""
        self.sign_meta = 0
        self.sign_sync = 0
        self.half_delay = [0] * HALF_DELAY
        self._clear(rng=0)

    def _clear(self, rng):
        self.block_index = 0
        self.sign_sum = 0
        self.corr_sum = 0
        self.high_count = 0
        self.trim_state = self.safe_trim
        self.rng_state = int(rng)
        self.ofs_state = 0
        self.rng_switched = False
        self.rail_blocks = 0
        self.quiet_blocks = 0
        self.centred = False
        self.pushed_up = False
        self.pushed_down = False
        self.ofs_rail = False
        self.cal_fail = False
        self.cal_done = False

    def start(self, rng, trim=None, ofs=0, switched=False):
        """The state after load (rng_start = rng), or, for the model's runs, the
        state as if the LMS had walked to trim in range rng: trim (SAFE_TRIM if
        None), ofs and the switch already taken. The pipeline flops keep
        their values, as load leaves them."""
        self._clear(rng=rng)
        if trim is not None:
            self.trim_state = int(trim)
        self.ofs_state = int(ofs)
        self.rng_switched = bool(switched)

    # ------------------------------------------------------------ outputs
    @property
    def trim(self):
        return int(self.trim_override) & 0xFF if self.trim_override_en else self.trim_state

    @property
    def rng(self):
        return int(self.rng_override) & 1 if self.trim_override_en else self.rng_state

    @property
    def ofs(self):
        return _ofs_code(self.ofs_override) if self.ofs_override_en else self.ofs_state

    # ------------------------------------------------------------ one edge
    def edge(self, sign, half, load=False, rng_start=0):
        """One rising edge. Returns True when a block ended at this edge."""
        # the pair of this edge, from the flops' values before it
        sign_sync = self.sign_sync
        half_paired = self.half_delay[-1]
        sign_total = self.sign_sum + (1 if sign_sync else -1)
        corr_total = self.corr_sum + (1 if sign_sync == half_paired else -1)
        high_total = self.high_count + half_paired
        block_end = bool(self.lockpt_enable) and self.block_index == BLOCK - 1
        # pipeline flops: reset only by rst_n
        self.sign_meta, self.sign_sync = int(bool(sign)), self.sign_meta
        self.half_delay = [int(bool(half))] + self.half_delay[:-1]
        if load:
            self._clear(rng=rng_start)
            return False
        if self.ofs_override_en:
            self.ofs_state = _ofs_code(self.ofs_override)
        if self.trim_override_en:
            self.trim_state = int(self.trim_override) & 0xFF
            self.rng_state = int(self.rng_override) & 1
        if not self.lockpt_enable:
            self.block_index = self.sign_sum = self.corr_sum = self.high_count = 0
            self.centred = self.pushed_up = self.pushed_down = False
            return False
        if not block_end:
            self.block_index += 1
            self.sign_sum, self.corr_sum, self.high_count = sign_total, corr_total, high_total
            return False
        self.block_index = self.sign_sum = self.corr_sum = self.high_count = 0
        self.lock_point(sign_total)
        self.gain(corr_total, high_total)
        return True

    def lock_point(self, sign_total):
        """The lock-point loop at a block's end: ofs towards an even count of ones."""
        up = sign_total > self.ofs_threshold
        down = sign_total < -self.ofs_threshold
        # a lone step is dither about the centre; two in one direction mean the point moves
        if not up and not down:
            self.centred = True
        elif up and self.pushed_up or down and self.pushed_down:
            self.centred = False
        self.pushed_up, self.pushed_down = up, down
        if not self.lockpt_enable or self.ofs_override_en:
            return
        if up and self.ofs_state == OFS_MAX or down and self.ofs_state == OFS_MIN:
            self.ofs_rail = True
            return
        self.ofs_rail = False
        if up:
            self.ofs_state += 1
        elif down:
            self.ofs_state -= 1

    def gain(self, corr_total, high_total):
        """The LMS at a block's end: a step, a quiet block, a rail block, the range
        switch or cal_fail."""
        if not self.lms_enable or self.trim_override_en or self.cal_fail:
            return
        down = corr_total > self.lms_threshold
        up = corr_total < -self.lms_threshold
        spread = self.min_spread <= high_total <= BLOCK - self.min_spread
        if not spread or not up and not down:
            self.rail_blocks = 0
            if self.quiet_blocks == self.settled_limit - 1:
                self.cal_done = True
            else:
                self.quiet_blocks += 1
            return
        if up and self.trim_state >= self.trim_ceiling or down and self.trim_state == 0:
            self.quiet_blocks = 0
            if self.rail_blocks < self.rail_limit - 1:
                self.rail_blocks += 1
                return
            self.rail_blocks = 0
            if not self.rng_switched and self.switch_helps(up):
                self.rng_switched = True
                self.rng_state = 1 - self.rng_state
                self.trim_state = self.safe_trim
            else:
                self.cal_fail = True
            return
        self.quiet_blocks = 0
        self.rail_blocks = 0
        self.cal_done = False
        self.trim_state += 1 if up else -1

    def switch_helps(self, up):
        """True when the other range moves full scale the way the sum pushes:
        up (too short) from range 1 to range 0, down (too long) from 0 to 1."""
        return self.rng_state == 1 if up else self.rng_state == 0
