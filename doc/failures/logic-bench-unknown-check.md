# Logic bench counted unknown outputs that were known

The first logic bench run on the model reported unknown outputs in the manual_band and relock cases at register writes, although every output printed at those times was 0 or 1. The check called $isunknown on one concatenation of ten hierarchical references into the model's logic instance, and Icarus 13 returned true for that expression while each part alone returned false. The bench now calls $isunknown on each output and ORs the results. The check was confirmed on a copy of the RTL with the DAC reset to an unknown value, which every case and every reset style then reported.
