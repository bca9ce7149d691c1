# Vctrl load falls below 1.2 pF whenever the varactors are hot

The corner crossings put fast devices at 125 C and 1.71 V. There vctrl_ac (band 4, schematic) gives a least Vctrl load of 1.121 pF at Vctrl = vdd - 0.35 V, against at least 1.2 pF, which is lower than the 1.131 pF of the ss corner. A sweep of the same bench at 1.71 V over ff, ss and tt at -40, 27 and 125 C gives 1.47, 1.32 to 1.34 and 1.12 to 1.13 pF, so temperature moves the load and process hardly does. The passives at either end move it by 1.6% at tt. From -40 to 125 C the load at ff falls by 0.26 pF at Vctrl 0.35 V and by 0.35 pF at vdd - 0.35 V, as if the PMOS varactors' C-V curve moved by about 0.3 V. A fix must therefore hold at 125 C at every process, not only at ss. No circuit was changed, and the row stays unmet until the varactors' shape, their bias ladder or the Vctrl window is changed.
