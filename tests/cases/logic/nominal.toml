# ---------------------------------------------------------------------------
# nominal.toml   Middle reference on the nominal model
# ---------------------------------------------------------------------------
about  = "Nominal parameter set at the middle of the reference range"
base   = "nominal"
run_us = 16

[set]
fref_hz = 153.125e6

[expect]
band            = "settled(target_hz)"
search_done     = true
cal_fail        = false
lock            = true
steady_lock     = true
lock_by_us      = 15
loss            = false
vctrl_in_window = true
duty_done       = true
duty_fail       = false
dac             = 32
