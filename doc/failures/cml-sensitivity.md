# CML divider needed a 0.27 V input at 2.7 GHz

The first cml_div2 had 600 ohm loads, 0.75 mA a latch and a hold pair smaller than the track pair. In the cml_div2 bench at tt (schematic) it printed min_amp_mv = 270, and a sweep of the source amplitude showed that below that the latches settled to their balanced point instead of toggling. The latch loop gain at balance is estimated at about 1, so the divider neither held its state nor oscillated by itself. Larger loads (880 ohm) restored the loop gain, but the latches then ran free at 6.5 to 10 GHz of equivalent input, far above the band, and at ff with 1.71 V and 125 C a 0.1 V source amplitude still did not lock the divider. The fix lowers the free-running frequency to between 4.2 and 6.3 GHz of equivalent input over the five corners. Each latch now runs at 0.4 mA into 1.6 kohm loads, and its hold pair is 1.5 times the track pair. The same bench then printed min_amp_mv between 46 and 56 at tt, ss and ff, and 37 and 79 at slow-cold and at fast-hot with 1.71 V.
