# VCO gain falls between 1 and 10 MHz behind the varactors' own bias networks

Each VCO varactor slice has its gate biased through 48 kohm from a ladder tap and coupled to the tank through 0.46 pF of MIM. When the tuning node moves, the gate first follows it through that divider and only then relaxes to its bias, so the voltage across the varactor, which sets the frequency, reaches its final value with time constants of tens of nanoseconds. The loop's network takes the transfer from Vctrl to the tuning node, which is flat to 10 MHz with the 2 kohm feed, so it does not see this. An AC run of the Vctrl port (tt, band 4, vdd/2, scratch run of the model fits' network deck) shows the voltage across each slice at 0.86 to 0.94 of the tuning node's at 1.6 MHz for the slices biased at 0.8, 1.25 and 1.6 V, and 0.82 with 20 degrees of lag at 3 MHz for the slice biased from vdd.

A 20 mV step of Vctrl on the loaded VCO, against the same run without the step (scratch runs, 110 ns at 4 ps), gives the transfer from Vctrl to frequency directly. At ff, band 5 and 0.476 V, the lock point of least bandwidth in the model bench's ff run, the frequency reached 63% of its static change (117 MHz/V) 10 ns after the step and 83% after 100 ns. Fitted with three exponentials, the transfer is 0.78 at -10 degrees at 1.6 MHz. With it in place of the tuning-node transfer, the linear loop there gives 1.55 MHz of bandwidth and 1.62 dB of peaking, against 1.73 MHz and 1.04 dB. At tt, band 4 and 1.045 V the same comparison gives 2.47 MHz and 0.65 dB against 2.52 MHz and 0.57 dB.

This is not fixed. The model bench still takes the tuning-node transfer. A fix needs either a much lower resistance from each slice's gate to its bias, so that the relaxation moves above 50 MHz, or the measured transfer to the varactors carried into the loop budget and the model.
