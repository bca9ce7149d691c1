# ---------------------------------------------------------------------------
# vctrl_clipped.toml   Loop held 0.25% short of the target (design review DR-6)
# ---------------------------------------------------------------------------
# The fastest band is scaled so that it reaches 0.25% short of the target at
# the pump's upper compliance edge, and every table is held flat above it.
about  = "Vctrl clipped where the oscillator is 0.25% short of the target"
base   = "nominal"
run_us = 16

[set]
fref_hz = 153.125e6

[vco]
scale        = "0.9975 * target_hz / vco(0, pump_hi_v)"
hold_above_v = "pump_hi_v"

[expect]
band        = 0
cal_fail    = true
loss        = true
loss_by_us  = 16
steady_lock = false
lock        = false
