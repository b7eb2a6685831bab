# ============================================================================
# cases.py: the cases of the logic's bench
# ============================================================================
# benches/logic.py checks that every case here ran, once.
CASES = (
    "test_reset_unknown_outputs",
    "test_startup_from_reset",
    "test_band_search_600",
    "test_band_search_1000",
    "test_lms_fraction_0p3",
    "test_lms_fraction_0p5",
    "test_lms_fraction_0p8",
    "test_integer_channel",
    "test_cal_fail_large_reference",
    "test_ofs_rail",
    "test_reference_loss",
    "test_loss_of_lock",
    "test_register_refusal",
    "test_icp_rule",
)

UNKNOWN_FILE = "unknown_outputs.json"
