# outbuf tail mirror in triode

In the first outbuf at tt, the tail node sat at 0.185 V, with the tail (w=4 l=0.3, 100 times the diode) needing about 0.3 V of saturation voltage.
The operating point of the outbuf bench showed an output common-mode drop of only 0.25 V, so the tail gave well under its 5 mA.
The mirror overdrive was too high for the headroom left under a gate bias of 0.65 vdd.
The diode and the tail are now w=8 l=0.25 per unit, which brings the overdrive near 0.2 V, and the gate bias is raised to 0.7 vdd.
The tail node then sits at 0.23 V to 0.25 V at tt with the full current.
