# ---------------------------------------------------------------------------
# window_edge_high.toml   Lock 50 mV inside the high window edge (design review DR-16)
# ---------------------------------------------------------------------------
about  = "Target on band 0 at vdd - 0.5 V, so the check must keep the band"
base   = "nominal"
run_us = 12

[set]
fref_hz = "vco(0, comp_hi_trip_v - 0.05) / ratio"

[expect]
band            = 0
cal_fail        = false
lock            = true
steady_lock     = true
vctrl_in_window = true
