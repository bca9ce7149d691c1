# DILFD locking range too narrow at the VCO's low-band amplitude

The VCO swings only about 0.22 V a side in its lowest band, which is where the 4.7 GHz input falls. Driven by a sine of that amplitude at tt, the DILFD with an 8 um switch locked over less than 3% on each side, and a lower gate bias made it worse (below 2%). The locking range grows with the switch's conductance swing, so the switch was widened to 24 um, the pair to 16 um and the centre-tap current to 2 mA to keep the tank above start-up with the heavier switch. The same drive then locked from -6% to +6% of the input in band 7 at mid Vctrl. After the DILFD was rescaled to 0.2 of the VCO's capacitance, dilfd_track at ss (1.71 V, 125 C, passives high) found only 3.5% below and 4.5% above 4.7 GHz, where the VCO swings 0.19 V a side. The switch was then made 16 um, its coupling MIM 133 fF and the centre-tap current 1.2 mA, which widened the sine-driven lock at that point from 4% to 5% on each side.
