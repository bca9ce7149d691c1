# ---------------------------------------------------------------------------
# miss_window_fast.toml   Every band too fast for the target
# ---------------------------------------------------------------------------
about  = "Oscillator tables 12% fast, so no band reaches the target inside the window"
base   = "nominal"
run_us = 7

[set]
fref_hz = 150e6

[vco]
scale = 1.12

[expect]
band        = 7
search_done = true
cal_fail    = true
lock        = false
