# ---------------------------------------------------------------------------
# bottom_band_inside.toml   Target 0.6% inside the bottom band (design review DR-9)
# ---------------------------------------------------------------------------
# The target sits 0.6% below the slowest band at the preset, so its window
# reads about one count high and the loop must still lock there.
about  = "Target 0.6% inside the bottom band"
base   = "nominal"
run_us = 16

[set]
fref_hz = "vco(7, preset_v) / 1.006 / ratio"

[expect]
band            = 7
cal_fail        = false
lock            = true
steady_lock     = true
vctrl_in_window = true
