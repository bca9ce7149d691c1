# Split res_high_po strips shifted the DILFD ladder taps

The drawn DILFD splits each long res_high_po into series strips. The kit model gives every strip its own 590 ohm contact resistance, so n strips add (n - 1) x 590 ohm that the merged schematic resistor does not have. With 4, 6, 8 and 15 strips in the varactor bias ladder, an operating point of the extracted netlist (tt, 27 C, 1.8 V, band 2, Vctrl 0.9 V) put vbias1 at 0.809 V against 0.800 V from the schematic, because the bottom resistor gained a larger share. The vctrl feed resistor in two strips gained 6%, twice the 3% that its feed pole may differ from the VCO's.

The ladder now uses 4, 6, 8 and 13 strips, so the added resistance follows each resistor's value. The same operating point gives 0.800, 1.253 and 1.600 V against 0.800, 1.251 and 1.600 V. The vctrl feed is a single strip. The 240.5 um bias feeds keep 8 strips each (1.5% more than the schematic), as does the 80 um injection bias resistor with 4 (2% more).

Each resistor is now drawn as one snake device of the kit generator, so the strip contact resistance is gone and Magic extracts one res_high_po per schematic resistor, 21 in all against 152 strips before. The strip length is solved from the length that Magic extracts for a snake, which came within 0.1% of every schematic length in `signoff extract` of the drawn layout.
