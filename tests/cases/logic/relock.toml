# ---------------------------------------------------------------------------
# relock.toml   Relock after a reference step, with relock enabled
# ---------------------------------------------------------------------------
about  = "Relock enabled: the same reference step restarts the search, which locks again"
base   = "nominal"
run_us = 19

[set]
fref_hz       = 153.125e6
ref_step_at_s = 9e-6
ref_step_hz   = 12.25e6

[bench]
# CTRL with enable and relock set
writes = [[0.1, 0, 9]]

[expect]
loss            = true
lock            = true
cal_fail        = false
vctrl_in_window = true
