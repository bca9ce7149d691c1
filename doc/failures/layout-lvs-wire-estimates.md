# DILFD LVS refused while the schematic holds its wire estimates

LVS of the drawn DILFD against its schematic fails before any matching, because signoff refuses ideal elements in a schematic, and the ten cw_* capacitors (the estimated wire loads of the schematic stage) are ideal. The same layout matches uniquely (80 devices, 37 nets) against a copy of the schematic with the cw_* lines removed, and DRC and extraction pass. The estimates were then taken out of the schematic, and LVS matches the schematic itself.
