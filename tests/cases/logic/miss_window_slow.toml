# ---------------------------------------------------------------------------
# miss_window_slow.toml   Every band too slow for the target
# ---------------------------------------------------------------------------
about  = "Oscillator tables 12% slow, so no band reaches the target inside the window"
base   = "nominal"
run_us = 7

[set]
fref_hz = 156.25e6

[vco]
scale = 0.88

[expect]
band        = 0
search_done = true
cal_fail    = true
lock        = false
