# Model fits: one RC branch does not fit the Vctrl network

The first fit of the Vctrl port for the model used a capacitor and one RC branch per tank feed, with each branch's time constant taken from the measured transfer to its tuning node. At tt, band 4 and vdd/2 it missed the measured admittance by 21%. With the 2 kohm and 9.3 kohm feeds both tanks' feed poles sit near 50 MHz, but the load at Vctrl still falls from 2.08 pF at 100 kHz to 1.41 pF at 10 MHz, because each varactor slice's gate is biased through its own 48 kohm (VCO) or 240 kohm (DILFD) resistor behind the coupling MIM, and those nodes relax between 1 and 10 MHz. The fit now adds further RC branches, one at a time with free time constants, until the admittance agrees within 1% up to 30 MHz. Two branches were enough at tt (worst error 0.6%): the feed at 1.9 kohm and 1.1 pF, and the slices' relaxation at 68 kohm and 0.72 pF.
