# Band search biased the lock towards the bottom of the window

The model bench at ff (parameters fitted to the schematic) gave 1.73 MHz of loop bandwidth and 1.04 dB of peaking, against 2 to 4 MHz and 1 dB. Runs of the model over the model bench's 32 reference frequencies, with the parameter sets fitted to the schematic at tt, ff and ss, showed the cause. At ff and 153.2 MHz the loop locked on band 5 with Vctrl at 0.475 V, where the VCO's local gain has fallen to 117 MHz/V. The band search kept a trial bank bit only with a window count of 128 or more, so it chose the slowest band that was still faster than the target at the preset (vdd/2), and the loop then locked between one band step below the preset and the preset. A band step is 2.6 to 3.7 counts at the three corners, and a window reads the count on either side of the true ratio, so the lock points lay at 0.42 to 0.98 V at tt, 0.475 to 1.09 V at ff and 0.34 to 0.94 V at ss. Six of them lay below the low comparator's trip point and were kept with no band step, because the check reads C1 before it has settled from the preset.

The keep count is now 127, one count below target. A bit then stays on average down to 1.5 counts slow, about half a band step, and the lock points are centred on the preset. The same runs lock at 0.49 to 1.25 V at tt, 0.68 to 1.30 V at ff and 0.46 to 1.15 V at ss, every one inside the window, and the lowest Kvco at a lock point at ff is 153 MHz/V (band 7, the end band, at 1.30 V). A keep count of 126 was also run. It moved the lock points about 0.2 V above the preset, to 0.73 to 1.44 V at tt, 0.87 to 1.47 V at ff and 0.66 to 1.36 V at ss, and six of them lay above the high comparator's trip point, kept by the same unsettled check, with Kvco down to 144 MHz/V at ff.

The logic bench predicts the searched band with the same rule. On the nominal model a search from vdd/2 that ends on a middle band now leaves Vctrl between 0.56 and 1.31 V, inside the window and at least 100 mV above its low edge, so the low window-edge case and both window-step cases set the preset tap where each needs the search to leave Vctrl.
