# ---------------------------------------------------------------------------
# window_step_down.toml   Check steps the band down (design review DR-16)
# ---------------------------------------------------------------------------
# With the preset tap at 1.6 V and the target on band 3 at 1.65 V, band 3
# reads about 127.7 counts at the tap and stays, band 4 reads about 125.1 and
# is dropped. Vctrl stays above the window, so the check must step to the
# faster band 2, which settles near 1.12 V.
about  = "Preset tap at 1.6 V, so the search leaves Vctrl above the window and the check steps down"
base   = "nominal"
run_us = 14

[set]
fref_hz  = "vco(3, 1.65) / ratio"
preset_v = 1.6

[expect]
band            = 2
steps           = 1
cal_fail        = false
lock            = true
steady_lock     = true
vctrl_in_window = true
