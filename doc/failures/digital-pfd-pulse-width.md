# Reset pulse twice the target with a delay line in the reset path

The first PFD had two inverters after the nand in its reset path, as a plain reset delay. A tt run of a bench like the pfd bench, on the schematic, gave up and dn pulses of 336 ps at zero offset, against the 100 to 200 ps needed.
Timing the internal nodes showed that the loop through the nand, the slave nand and the output inverter took about 60 ps a stage, with 15 fF on each output. The path itself was already longer than the whole target.
The delay line was removed and the nand, the slave pull-up and the output inverter were widened until their own delay gave 139 ps at tt. Over corners the pulse then spans 107 ps (ff) to 185 ps (ss), because gate delay moves by a factor of 1.7 between those corners, which leaves about 7% of margin at each end.
