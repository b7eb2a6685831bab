# ============================================================================
# logic_plant_typical.toml: typed-in plant for the logic's bench
# ============================================================================
# Typed in, not measured: case values shaped like the typical corner, for the
# logic bench's cases (the model bench closes ge_ctrl around the plant that it
# measures at each corner instead: benches/model_logic, doc/model_logic.md):
# sixteen bands over about 400 to 1700 MHz across 0.45 to 1.25 V with K_vco
# from 150 to 300 MHz/V, and a linear DTC of 14 ps a code at trim 128 whose
# full scale doubles every 128 trim steps (half of it with rng set).

f_ref_hz = 50e6

[dtc]
offset_ns        = 1.0
lsb_ps_at_128    = 14.0
trim_doubling    = 128
rng_scale        = 0.5
safe_trim        = 128
centre_code      = 64
reset_rng        = 0

# Offsets in div minus ref. Positive ofs codes source current into vctrl
# (ip/ge_cp.spice), so they move the lock point towards the divider leading.
[pump]
pump_offset_ps = 30.0
sign_offset_ps = -6.0
ofs_step_ps    = -2.0
sign_noise_ps  = 3.0

[bands]
vctrl_v = [0.45, 0.65, 0.85, 1.05, 1.25]
# band code: f_out in MHz at each vctrl (code up is lower frequency)
f_mhz = [
    [1420.4, 1487.6, 1550.0, 1607.6, 1660.4],
    [1308.5, 1372.4, 1431.5, 1485.8, 1535.3],
    [1205.1, 1265.9, 1322.0, 1373.3, 1419.7],
    [1109.6, 1167.7, 1220.9, 1269.4, 1313.0],
    [1021.4, 1076.9, 1127.6, 1173.4, 1214.5],
    [ 940.0,  993.1, 1041.3, 1084.8, 1123.5],
    [ 864.8,  915.6,  961.7, 1003.0, 1039.4],
    [ 795.3,  844.1,  888.2,  927.4,  961.8],
    [ 731.2,  778.1,  820.2,  857.6,  890.1],
    [ 671.9,  717.1,  757.5,  793.1,  823.9],
    [ 617.2,  660.8,  699.6,  733.6,  762.7],
    [ 566.7,  608.8,  646.1,  678.6,  706.3],
    [ 520.0,  560.8,  596.7,  627.8,  654.1],
    [ 477.0,  516.4,  551.1,  580.9,  606.0],
    [ 437.2,  475.4,  508.9,  537.6,  561.5],
    [ 400.4,  437.6,  470.0,  497.6,  520.4],
]

# the calibration-failure case: a reference so large that the slicer's
# slope, and so every full scale, is 0.3 of the typical
[large_reference]
full_scale_factor = 0.3

# the loss-of-lock case: every band slowed by this factor once locked
[slow_ring]
frequency_factor = 0.85

# the small loss-of-lock case: every band slowed, once locked, so that the
# locked band's top (f at 1.25 V, the pump's rail) is this share of the channel
[small_shortfall]
band_top = 0.995

# the no-band cases: every band slowed by this factor from the start, so that
# band 0 (the fastest) tops out under 990 MHz, or sped up by the fast factor,
# so that band 15 (the slowest) starts above 600 MHz
[no_band]
frequency_factor = 0.55
fast_factor      = 1.6

# the lock-point range case: a static pump offset beyond ofs's +-128 ps
[ofs_range]
pump_offset_ps = 200.0

# the ring's start after pd falls (doc/ring_repair.md, section 5): every band
# runs at 1 - min(first_deficit, bound x exp(-t / tau_us)) of its curve; the
# first deficit from the start run at tt, the bound and tau of ss_hot, the
# slowest of the five corners (47.0 us to within 0.31 %)
[ring_start]
first_deficit = 0.586
bound         = 1.848
tau_us        = 7.358
