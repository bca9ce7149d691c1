# Model fits: trap reads the tank frequencies 0.13% low

The trapezoidal rule turns an LC tank's angular frequency omega into (2/h) atan(omega h / 2). At the 4 ps step (50 steps a cycle) that is 0.12% low at 4.86 GHz, about 6 MHz or 30 mV of Vctrl at 200 MHz/V, and the DILFD at 8 ps reads low by the same share. At tt, band 4 and vdd/2 the VCO with its loads read 4.85811 GHz at 4 ps and 4.86255 GHz at 2 ps. The fits now give tan(pi f h)/(pi h) for each simulated frequency f, which brings both runs to 4.8641 GHz within 0.002%, and they keep the 50-step runs for their CPU time.
