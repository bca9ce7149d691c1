# DILFD free-running frequency below half the VCO's

The first scaled copy of the VCO tank, at 0.4 of its capacitance with ten times the inductance, ran 3.3% below half the VCO frequency in band 0 and 1.9% below in band 7 (free-running comparison at tt, Vctrl 0.35, 0.9 and 1.45 V, bands 0, 3 and 7). The error shrinking with the band code showed two causes: fixed capacitance in excess of the scaled share (the injection switch and the coil's shunt capacitance, about 6.5% of the band 0 total) and a bank 2.7% weaker than the VCO's share. The fixed MIM was reduced from 11.65 um to 11.02 um a side, and each bank capacitor was enlarged by 2.7% in area. The same comparison then gave tracking errors between +0.04% and +0.24%. The same procedure was repeated when the DILFD was rescaled to 0.2 and the VCO tank changed, and left the final free-running errors between -0.54% and +0.30% over tt, ss and ff.
