# ---------------------------------------------------------------------------
# ref_high_fast_vco.toml   Highest reference, VCO tables 4% fast
# ---------------------------------------------------------------------------
about  = "Highest reference with the oscillator tables 4% fast, as at the fast corner"
base   = "nominal"
run_us = 16

[set]
fref_hz = 156.25e6

[vco]
scale = 1.04

[expect]
band            = "settled(target_hz)"
cal_fail        = false
lock            = true
steady_lock     = true
lock_by_us      = 15
loss            = false
vctrl_in_window = true
duty_fail       = false
