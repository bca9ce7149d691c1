# ---------------------------------------------------------------------------
# fb2_low_from_reset.toml   fb2 held low at the logic from reset (design review DR-7)
# ---------------------------------------------------------------------------
about  = "fb2 held low at the logic's input from reset, with the loop itself running"
base   = "nominal"
run_us = 10

[set]
fref_hz = 153.125e6

[bench]
fb2_low_from_reset = true

[expect]
cal_fail           = true
cal_fail_by_cycles = 1024
lock               = false
