# DILFD injection switch had no gate drive from a standard-threshold replica

The first DILFD used a standard nfet_01v8 injection switch, with its gate bias taken from a diode-connected replica standing on the centre tap. The operating point of the free-running DILFD at tt (1.8 V, 27 C, schematic) put the tank at 1.17 V and the replica's gate at 1.80 V, pinned at the supply, because the body effect raised the threshold near 1 V with the source at the tank common mode. The switch then had no overdrive to spare at any corner, which is the failure that the design review predicted for a DILFD at the supply. The switch and its replica were changed to nfet_01v8_lvt, and the cross-coupled pair was widened so that the tank sits near 0.85 V. The replica's gate now rests near 1.6 V at tt.
