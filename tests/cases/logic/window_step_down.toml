# ---------------------------------------------------------------------------
# window_step_down.toml   Check steps the band down (design review DR-16)
# ---------------------------------------------------------------------------
# With the preset tap at 1.6 V the search keeps band 3 for a target 0.4% below
# band 3 at that tap, where Vctrl settles near 1.5 V, so the check must step to
# the faster band 2.
about  = "Preset tap at 1.6 V, so the search leaves Vctrl above the window and the check steps down"
base   = "nominal"
run_us = 14

[set]
fref_hz  = "vco(3, 1.6) / 1.004 / ratio"
preset_v = 1.6

[expect]
band            = 2
steps           = 1
cal_fail        = false
lock            = true
steady_lock     = true
vctrl_in_window = true
