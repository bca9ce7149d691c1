# ---------------------------------------------------------------------------
# manual_band.toml   Band forced through the register port
# ---------------------------------------------------------------------------
about  = "Band 5 forced through BAND and CTRL during start-up, so no search runs"
base   = "nominal"
run_us = 8

[set]
fref_hz = 150e6

[bench]
# BAND 5, then CTRL with enable and manual band set
writes = [[0.05, 1, 5], [0.1, 0, 3]]

[expect]
band = 5
