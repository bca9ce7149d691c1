# ---------------------------------------------------------------------------
# window_edge_low.toml   Lock 50 mV inside the low window edge (design review DR-16)
# ---------------------------------------------------------------------------
about  = "Target on band 4 at 0.5 V, so the check must keep the band"
base   = "nominal"
run_us = 12

[set]
fref_hz = "vco(4, comp_lo_trip_v + 0.05) / ratio"

[expect]
band            = 4
cal_fail        = false
lock            = true
steady_lock     = true
vctrl_in_window = true
