# Model fits: tank runs started far from their settled swing

The tank runs started the VCO with 0.2 V across its coil's two ends. Through the coil's 2.5 ohm of DC resistance that is 80 mA in the coil at the first step, four times the current of the settled swing. The VCO then rang at 1.6 to 1.8 V of differential peak and took about 3 ns to settle to 0.5 V, which is why the runs were 5.5 ns long with the frequency read from 3 ns. The large start also disturbed the slow bias nodes, and the frequency read from 3 to 5.5 ns was still 300 ppm above the same run's value at 40 ns (ss, band 2, 0.855 V).

Each tank now starts with 50 mV across the VCO's coil and 60 mV across the DILFD's, close to the energy of the settled swing, and the frequency is read from 1 to 3.5 ns. Over that window the DILFD's phase against the VCO's moved by at most 0.03 of a VCO cycle at every corner, as its own swing still settles. The table compares the two starts on one deck (ss, band 2, 0.855 V, schematic VCO, extracted DILFD).

| Figure | 0.2 V start, 3 to 5.5 ns | new start, 1 to 3.5 ns | new start, 37.5 to 40 ns |
|---|---|---|---|
| Frequency (GHz) | 4.906158 | 4.905082 | 4.904558 |
| Amplitude at vco_p (V) | 0.3851 | 0.3787 | 0.3790 |
| VCO to DILFD delay (ps) | 44.38 | 44.57 | 44.66 |
| DILFD to CML delay (ps) | 69.03 | 69.62 | 72.11 |

At ff, Newton and both kinds of gmin stepping failed on the tank's operating point, and source stepping then succeeded after about 3 s of each 7 s run. The tank runs now go to source stepping at once. At ff (band 6, 0.945 V) that gives the same figures to the last digit in 3.0 s in place of 6.6 s, and at the other corners it takes as long as gmin stepping did.

The new readings lie 100 to 300 ppm lower than before. The model bench's rows moved as given below (model bench runs h-model-CORNER-base before and h-model-CORNER-fin after, VCO schematic, DILFD extracted).

| Corner | Bandwidth (MHz) | Peaking (dB) | Lock time (us) | Vctrl margin (mV) |
|---|---|---|---|---|
| tt | 3.4301 to 3.4403 | 0.8447 to 0.8586 | 7.391 to 7.378 | 330.9 to 339.1 |
| ss | 3.6345 to 3.7089 | 0.7066 to 0.7172 | 8.908 to 9.387 | 258.3 to 263.4 |
| ff | 3.4284 to 3.4724 | 0.8554 to 0.8542 | 7.050 to 7.050 | 404.2 to 343.4 |
| ss_cold | 2.0272 to 2.0749 | 0.9718 to 0.9887 | 11.406 to 11.347 | 314.9 to 326.5 |
| ff_hot | 2.7266 to 2.4811 | 0.6313 to 0.6222 | 7.050 to 7.050 | 320.6 to 261.7 |

Four of these moves are larger than a few percent. At ff (151.411 MHz) and at ff_hot (152.621 MHz) one reference now ends its band search one band lower in frequency, because the slower band's fb2 count at the preset lies within one edge of the keep threshold there. That reference locks high in the slower band (1.32 V at ff, 1.19 V at ff_hot), which sets the least Vctrl margin at both corners and, at ff_hot, the least bandwidth (Kvco 160 MHz/V there). Both lock points lie inside the window that the logic accepts, so either outcome is one the loop can reach. At ss the longest lock time moved from 150.605 to 151.008 MHz, whose phase error took 0.5 us longer to stay within 50 ps.
