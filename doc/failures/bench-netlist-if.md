# Benches: a netlist .if stops ngspice under the kit's corner header

To take the VCO out of dilfd_lock's lock search, its instances were placed in a `.if (vco_part == 1)` block, to be dropped with alterparam and a reset. ngspice then stopped with a fatal error while reading the kit's models ("Undefined parameter [rrdl]" and others). A `.if` makes ngspice evaluate parameters in the order of the lines, and the kit's resistor and capacitor models use parameters that the rescap corner files define later in the header that sign-off writes. Any `.if`, even `.if (1)`, does the same, with or without the hsa compatibility mode. Benches therefore change their circuit between runs only through parameters of instance values, sources and `.ic`, never by including or dropping instances.
