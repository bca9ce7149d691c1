# ---------------------------------------------------------------------------
# window_step_up.toml   Check steps the band up (design review DR-16)
# ---------------------------------------------------------------------------
# With the preset tap at 0.3 V and the target on band 4 at 0.33 V, band 4
# reads about 127.8 counts at the tap and stays, band 5 reads about 125.1 and
# is dropped. Vctrl settles below the window, so the check must step to band 5,
# which settles near 0.84 V.
about  = "Preset tap at 0.3 V, so the search leaves Vctrl below the window and the check steps up"
base   = "nominal"
run_us = 14

[set]
fref_hz  = "vco(4, 0.33) / ratio"
preset_v = 0.3

[expect]
band            = 5
steps           = 1
cal_fail        = false
lock            = true
steady_lock     = true
vctrl_in_window = true
