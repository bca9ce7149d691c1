# Extracted DILFD eight times slower to simulate

The first drawn DILFD passed DRC and LVS, and its netlist as the sign-off extracts it carried every transistor finger as a device of its own (135 in place of 27) and every resistor strip as a resistor with its own inner node (152 in place of 21). The dilfd_free bench at tt then took 258 s against about 30 s on the schematic, and one of its transients took 41.9 s against 6.0 s, at the same 5580 time points. A loop bench of 15 to 20 CPU minutes a corner would not have stayed within the sign-off's time.

Each resistor is now one snake device of the kit's generator, so Magic extracts one res_high_po for each schematic resistor. The project extracts the cell itself (layout/extract.tcl, capacitance only, as the sign-off does) and layout/merge.py merges parallel fingers into one device with m, summing the drain and source areas and perimeters on each terminal and sharing them out evenly, so the junction capacitance is that of the fingers. The configurations name this netlist with `extracted`, and the sign-off's LVS matches it against the schematic. On the same layout, the merged and unmerged netlists gave the same tracking errors to 0.01% (dilfd_free, tt), and dilfd_free at tt now takes 27 s.

Magic's own `ext2spice merge aggressive` was tried first and not kept. It keeps the first finger's areas and perimeters, which can hold the whole shared diffusion, and ngspice multiplies them by m.
