# ---------------------------------------------------------------------------
# fb2_stop_mid_window.toml   fb2 stopped in the middle of a search window (design review DR-7)
# ---------------------------------------------------------------------------
# The first window keeps band 4, on which the loop itself settles inside the
# window, so the check passes and cal_fail must come from the wait for lock.
about  = "fb2 stopped at the logic's input in the middle of the second search window"
base   = "nominal"
run_us = 10

[set]
fref_hz = 153.125e6

[bench]
fb2_stop_window = 2

[expect]
cal_fail           = true
cal_fail_by_cycles = 1024
lock               = false
