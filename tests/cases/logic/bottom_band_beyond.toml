# ---------------------------------------------------------------------------
# bottom_band_beyond.toml   Target 1.5 band steps below the bottom band (design review DR-9)
# ---------------------------------------------------------------------------
about  = "Target 1.5 band steps below the slowest band at the preset"
base   = "nominal"
run_us = 8

[set]
fref_hz = "vco(7, preset_v) * (vco(7, preset_v) / vco(6, preset_v)) ** 1.5 / ratio"

[expect]
band        = 7
search_done = true
cal_fail    = true
