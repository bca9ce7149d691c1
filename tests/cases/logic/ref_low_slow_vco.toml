# ---------------------------------------------------------------------------
# ref_low_slow_vco.toml   Lowest reference, VCO tables 4% slow
# ---------------------------------------------------------------------------
about  = "Lowest reference with the oscillator tables 4% slow, as at the slow corner"
base   = "nominal"
run_us = 16

[set]
fref_hz = 150e6

[vco]
scale = 0.96

[expect]
band            = "settled(target_hz)"
cal_fail        = false
lock            = true
steady_lock     = true
lock_by_us      = 15
loss            = false
vctrl_in_window = true
duty_fail       = false
