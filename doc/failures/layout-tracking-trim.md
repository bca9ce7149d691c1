# Drawn DILFD below half the VCO, and its band steps short

With the wire estimates removed and the layout extracted, the DILFD ran 5.9%, 4.4% and 3.1% below half the VCO in bands 0, 4 and 7 at tt (dilfd_free), against +0.44%, +0.06% and +0.40% on the schematic. From the free-running frequencies and the coil's 16 nH, the drawn cell adds about 29 fF in band 0 and 24 fF in band 7 to a differential tank of 209 to 320 fF, 8 to 14%.

The fixed MIM was first reduced from 6.56 um to 5.5 um a side, then to 5.64 um and 5.45 um. No size fitted every band: at 5.45 um the errors were -0.94%, -0.15% and +0.95% at tt, and -1.69% (band 0, ff) and +1.52% (band 7, ss) at the corners, against the 1.5% tracking budget. The spread between bands, 1.9% against 0.4% on the schematic, comes from the bank plates' bottom-plate capacitance. It adds to a bit's off-state capacitance, so each bit steps by less than its share of the VCO's step.

The bank plates were enlarged by 9% in area (3.89, 5.58 and 7.97 um a side) to restore the steps, and the fixed MIM was set to 5.24 um. The tracking errors are then -0.34% to +0.15% at tt, +0.52% to +1.27% at ss and -1.33% to -0.61% at ff (dilfd_free on the extracted layout). The wiring capacitance does not follow the MIM's capacitance corner, so the extremes move by about 1% each way from tt, where the schematic moved by 0.5%.
