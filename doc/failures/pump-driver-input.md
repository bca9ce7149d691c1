# Charge pump: minimum driver input stretches the charge gain

To lighten the PFD's load, the first stage of the switch drivers was cut to a minimum inverter and pass gate (0.42 um NMOS). A periodic run at tt with the real PFD and fb 100 ps early then gave 143% of the DC current per unit of offset. The PFD's short pulse (about 140 ps) came through as 108 ps at the steering gates while the long one kept 237 ps, because the weak first stage could not swing its next stage fully on a pulse that short. A first stage of 1 um, on the other hand, loaded the PFD enough to slow its outputs and gave 112%. The driver now starts at 0.5 um NMOS and 1 um PMOS, which gave 105% and 103% in the same runs.
