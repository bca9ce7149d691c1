# VCO and DILFD tuning feeds put a pole near the loop's crossover

Each tank fed its varactor network from Vctrl through its own res_high_po resistor, 20 kohm in the VCO and 100 kohm in the DILFD. With the varactor networks' capacitance this made a pole, at its lowest over the Vctrl window, at 4.0 to 4.7 MHz for the VCO and 3.5 to 4.0 MHz for the DILFD over the corners. A 100 kHz to 100 MHz AC sweep of the Vctrl port at band 4 (vctrl_ac, schematic, run on the previous netlists) showed the VCO's tuning node at 0.86 of Vctrl and 21 degrees behind it at 2.5 MHz with Vctrl at vdd/2 at tt, and as low as 0.27 of it at 20 MHz (ss, Vctrl 0.35 V). Against a crossover of 2 MHz that pole costs phase margin and adds peaking.

The feeds were cut to 2.0 kohm in the VCO (w=0.35, l=1.05) and 9.3 kohm in the DILFD (l=8.4). The DILFD resistor was chosen from the sweep and not scaled from the VCO's, because at the old resistance ratio of 5 its pole came out 6% lower. The same sweep now gives the -3 dB points below.

| Corner | VCO pole (MHz) | DILFD pole (MHz) | VCO transfer at 20 MHz, worst |
|---|---|---|---|
| tt | 61.8 | 62.3 | 0.927 |
| ss | 56.1 | 55.0 | 0.923 |
| ff | 72.8 | 75.0 | 0.935 |

The lower resistance lets more of the tank's swing reach Vctrl. A transient of the VCO and DILFD at band 4 with Vctrl held only by the loop filter (R and C1, no pump or preset capacitance) showed 13 to 21 mV peak to peak on Vctrl at tt and 21 to 32 mV at ff, against 1.4 to 3.4 mV with the old feeds, mostly at twice the VCO frequency and the rest at the VCO frequency. Its mean stays within 3 mV of the start value, as with the old feeds, and the VCO frequency moved by at most 0.012%, so the ripple is synchronous with the output and carries no low-frequency error into the loop.

The old feed's time constant of about 30 ns was longer than the 18 to 20 ns transients of vco_tune and dilfd_track, so the tuning node there could not settle after start-up, which is the likely reason that some tuning figures moved. With the new feeds the worst band overlap at ss went from 53.1% (first loop's sign-off run) to 50.1% and Kvco in the middle of the window at ss from 178 to 175 MHz/V.
