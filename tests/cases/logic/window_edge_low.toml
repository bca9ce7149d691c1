# ---------------------------------------------------------------------------
# window_edge_low.toml   Lock 50 mV inside the low window edge (design review DR-16)
# ---------------------------------------------------------------------------
# A band search from vdd/2 keeps the lock within about half a band step of the
# preset, so the preset tap is moved to 0.5 V. Band 4 there is on target (128
# counts) and band 5 reads about 125, so the search ends on band 4 with Vctrl
# 50 mV inside the low edge.
about  = "Preset tap and target on band 4 at 0.5 V, so the check must keep the band"
base   = "nominal"
run_us = 12

[set]
fref_hz  = "vco(4, comp_lo_trip_v + 0.05) / ratio"
preset_v = "comp_lo_trip_v + 0.05"

[expect]
band            = 4
cal_fail        = false
lock            = true
steady_lock     = true
vctrl_in_window = true
