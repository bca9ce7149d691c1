# ---------------------------------------------------------------------------
# vco_fast_end.toml   Target on the fastest band near the high window edge
# ---------------------------------------------------------------------------
about  = "Target on band 0 at vdd - 0.6 V, the fast end of the oscillator's range"
base   = "nominal"
run_us = 16

[set]
fref_hz = "vco(0, vdd - 0.6) / ratio"

[expect]
band            = 0
cal_fail        = false
lock            = true
steady_lock     = true
loss            = false
vctrl_in_window = true
