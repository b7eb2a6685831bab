# ============================================================================
# cases.py: the cases of the logic's bench
# ============================================================================
# benches/logic.py checks that every case here ran, once.
CASES = (
    "test_reset_unknown_outputs",
    "test_startup_from_reset",
    "test_band_search_600",
    "test_band_search_1000",
    "test_release_above_channel",
    "test_lms_fraction_0p3",
    "test_lms_fraction_0p5",
    "test_lms_fraction_0p8",
    "test_integer_channel",
    "test_cal_fail_large_reference",
    "test_ofs_rail",
    "test_reference_loss",
    "test_watchdog_pclk_10mhz",
    "test_watchdog_pclk_25mhz",
    "test_watchdog_pclk_24p9mhz",
    "test_loss_of_lock",
    "test_loss_of_lock_small",
    "test_loss_of_lock_small_integer",
    "test_no_band",
    "test_no_band_fast",
    "test_ctrl_overrides",
    "test_trim_release",
    "test_register_refusal",
    "test_icp_rule",
)

# Listed misses: a case that fails for a recorded reason, {case: reason}. It
# is run and reported (benches/logic.py prints it on stderr), but is not
# counted in failures; once it passes, it is printed so that its row goes.
# A case is listed only when its fault is recorded in signoff/pending.
MISSES = {}

UNKNOWN_FILE = "unknown_outputs.json"
