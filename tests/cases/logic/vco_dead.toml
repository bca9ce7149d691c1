# ---------------------------------------------------------------------------
# vco_dead.toml   No oscillation at all, so fb and fb2 stay low (design review DR-7)
# ---------------------------------------------------------------------------
about  = "Oscillator and DILFD tables at zero, so neither fb nor fb2 has an edge"
base   = "nominal"
run_us = 7

[set]
fref_hz = 153.125e6

[vco]
dead = true

[expect]
band               = 0
cal_fail           = true
cal_fail_by_cycles = 1024
lock               = false
