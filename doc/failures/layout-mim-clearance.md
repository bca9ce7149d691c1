# DILFD layout metal too close to its MIM capacitors

The first complete drawing of the DILFD failed Magic's full DRC with 90 capm.11 errors and 4 overlap errors (the KLayout deck was not run on that drawing). Magic wants metal3 that is not the plate itself to stay 1.34 um from capm, and it judges the geometry and not the net. The m3 jog that took each bank capacitor's bottom plate up to its resistor track ran 0.7 um outside the plate, so its inner edge faced the capm at 0.75 um even though it belonged to the same plate. The via stacks on the ladder capacitors' top plates landed about 0.8 um above the bottom plates, against 1.2 um (capm.2b) and 1.34 um. The m5 pins of tank_p and tank_n had their via4 over the top varactor slice's MIM, where Magic allows no via.

The jogs now leave the plate straight and turn 1.5 um out, the ladder via stacks sit 1.36 um or more above their bottom plates, and the tank pins sit on the spines above the top MIM. Magic's full rules and the KLayout deck then found no errors. A straight extension of a plate, with no edge turned back towards the capm, needs no such distance.
