# Ten-cycle correction read on C1 alone

In the ten-cycle transistor run at tt (fresh-clone run of 3ae063b, and again in scratch run h-loop-base-tt of f84e0b3), C1 moved by +0.597 mV over the five cycles with fb 122 ps late and by only -0.026 mV over the five with fb 84 ps early. With the pump's measured 198 uA and C1 of 110 pF, the two halves should have moved it by about +1.1 and -0.8 mV.

The pump was not at fault. The same ten-cycle deck was rerun on a scratch copy of txclk_top with a 0 V source between the pump's output and Vctrl (typical corner, schematic with the extracted DILFD). The pump gave the values below, which are within 9% of its DC gain in both directions.

| Half | Mean offset (ps) | Charge from the pump (fC) | Per cycle per ps (fC/ps) | Reaching C1 by the end of the half (fC) |
|---|---|---|---|---|
| fb late | +121.6 | +110.0 | 0.181 | +65.7 |
| fb early | -83.7 | -81.4 | 0.195 | -2.9 |

The pump's DC gain at its trim code 2 is 197.7 uA up and 198.8 uA down, 0.198 fC/ps (pump fit of the loop bench). The charge reaches C1 through R from the varactor networks on Vctrl, which hold 1.4 to 1.9 pF with time constants of 20 to 25 ns behind R. Vctrl rose by 27.7 mV over the late half, and the charge that was still on the networks at its end ran into C1 during the early half, where it cancelled nearly all of the early half's own charge. The difference between the halves, which decides correction_sign, was not affected.

The bench now adds the charge held on the networks to the charge on C1. It is computed from the Vctrl waveform through the fitted Vctrl network at the lock point, the same capacitor and RC branches that the model takes. On the scratch run above this gives +113.8 and -86.2 fC, 3.4% and 5.9% above the probe. The bench prints it per cycle and per picosecond of offset as correction_late_fc_per_ps and correction_early_fc_per_ps, beside pump_gain_up_fc_per_ps and pump_gain_dn_fc_per_ps from the pump fit. The bench run h-loop-tt2 gave 0.1946 and 0.2008 fC/ps against 0.1977 and 0.1988 fC/ps.

BSIM4's drain current of the output switches (@m...[id]) was tried as a probe in the same scratch run and does not give the pump's output charge (-376 fC in the late half), so it is not used.
