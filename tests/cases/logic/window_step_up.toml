# ---------------------------------------------------------------------------
# window_step_up.toml   Check steps the band up (design review DR-16)
# ---------------------------------------------------------------------------
# With the preset tap 0.3 V low the search keeps band 4 for a target 1% above
# band 5 at that tap, where Vctrl settles near 0.32 V, so the check must step
# to band 5.
about  = "Preset tap at 0.6 V, so the search leaves Vctrl below the window and the check steps up"
base   = "nominal"
run_us = 14

[set]
fref_hz  = "vco(5, 0.6) * 1.01 / ratio"
preset_v = 0.6

[expect]
band            = 5
steps           = 1
cal_fail        = false
lock            = true
steady_lock     = true
vctrl_in_window = true
