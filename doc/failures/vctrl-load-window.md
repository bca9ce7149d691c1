# Vctrl load falls below 1.2 pF at ss at the top of the window

The Vctrl load of both varactor networks at 1 MHz must stay between 1.2 and 2.4 pF (design review DR-19). The vctrl_ac sweep at band 4 (schematic, 2.0 and 9.3 kohm feeds) gives the loads below.

| Corner | Vctrl 0.35 V (pF) | vdd/2 (pF) | vdd - 0.35 V (pF) |
|---|---|---|---|
| tt | 2.292 | 1.819 | 1.343 |
| ss | 2.085 | 1.662 | 1.131 |
| ff | 2.379 | 1.918 | 1.458 |

The low bound is missed at ss by 0.07 pF, and the high bound is met at ff by only 0.02 pF. A fixed capacitance on Vctrl cannot meet both, because the spread from the ss minimum to the ff maximum is 2.1 to 1 against a window of 2 to 1. The load is the small-signal capacitance of the PMOS varactors, which falls by 1.6 to 1.8 times across the Vctrl window, and that fall is what gives Kvco. The smaller feed resistors raised the loads by 3 to 11%, which did not close the gap. The row stays unmet until the varactors' shape or the window is changed.
