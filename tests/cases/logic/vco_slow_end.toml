# ---------------------------------------------------------------------------
# vco_slow_end.toml   Target on the slowest band near the low window edge
# ---------------------------------------------------------------------------
about  = "Target on band 7 at 0.6 V, the slow end of the oscillator's range"
base   = "nominal"
run_us = 16

[set]
fref_hz = "vco(7, 0.6) / ratio"

[expect]
band            = 7
cal_fail        = false
lock            = true
steady_lock     = true
loss            = false
vctrl_in_window = true
