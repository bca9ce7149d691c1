# VCO start-up in the lower bands at ss

With a cross-coupled pair of W=40 L=0.15, the vco_tune bench at ss (1.71 V, 125 C, passives high) printed no figures, because bands 2 to 7 did not settle (band 5 at 0.35 V fell from 0.12 V to 0.04 V of differential swing between 11 ns and 18 ns).
At that corner the bench's res_high_po feed gives about 38 uA, so the tail carries 3.8 mA, and the pair's gm at 125 C no longer covered the loss of the coil and the switched units in the lower bands.
The pair is now W=80 L=0.15 nf=40, which starts every band at ss, at slow and cold and at fast and hot with 1.71 V.
The added drain and gate capacitance was taken out of the fixed MIM when the bands were centred again.
