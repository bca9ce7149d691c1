# VCO gain falling at the top of the vctrl window

With PMOS slices biased at 0.75, 1.15 and 1.55 V, band 3 at tt gave 390 MHz/V in the middle of the window, 139 MHz/V between 1.25 V and 1.45 V, and a negative slope above 1.45 V.
The slice with the lowest gate bias turns from depletion towards inversion once vctrl is more than about 0.55 V above its gate, so its capacitance rises again at the top of the window while the upper slices have run out of travel.
The lowest slice is now biased at 0.8 V, a fourth slice takes its gate bias from vdd, and the slice sizes are unequal (39, 13, 19 and 54 fingers) so that the upper slices cover the loss.
Band 3 at tt now stays between 170 and 210 MHz/V from 0.35 V to 1.45 V in steps of 0.18 V.
