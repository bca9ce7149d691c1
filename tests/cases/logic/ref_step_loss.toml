# ---------------------------------------------------------------------------
# ref_step_loss.toml   Reference frequency step of 8% after lock
# ---------------------------------------------------------------------------
about  = "An 8% reference step after lock, beyond the band's tuning range, must raise loss of lock"
base   = "nominal"
run_us = 11

[set]
fref_hz       = 153.125e6
ref_step_at_s = 9e-6
ref_step_hz   = 12.25e6

[expect]
loss       = true
loss_by_us = 10.5
cal_fail   = false
