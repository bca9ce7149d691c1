# DILFD tank damped by the biased injection switch

With the tank scaled from the VCO's, a 1 mA centre-tap source and the injection switch biased from a 1 um replica at 10 uA, the free-running DILFD at tt swung only 2 to 60 mV peak to peak (bands 7 and 0). The replica set a current density of 10 uA/um, so the 8 um switch conducted enough at rest to load the tank below its start-up margin. The replica was widened to 8 um on the same 10 uA, which lowers the switch's rest overdrive, and the centre-tap source was raised to 2 mA with a 16 um pair. The DILFD then swung 0.35 to 0.40 V peak to peak a side at tt across the bands. These sizes belong to the tank at 0.4 of the VCO's capacitance. The DILFD was later rescaled to 0.2 of the VCO's capacitance, with smaller devices and current to match.
