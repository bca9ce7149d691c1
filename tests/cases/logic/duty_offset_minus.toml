# ---------------------------------------------------------------------------
# duty_offset_minus.toml   Duty comparator offset of -20 mV (design review DR-8)
# ---------------------------------------------------------------------------
about  = "Duty comparator offset of -20 mV, cancelled by the chopped second search"
base   = "nominal"
run_us = 16

[set]
fref_hz       = 153.125e6
duty_offset_v = -0.020

[expect]
lock          = true
duty_done     = true
duty_fail     = false
dac_near_case = "nominal"
