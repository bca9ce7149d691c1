# Spur bench lost its resting phase on the extracted DILFD

The first CI run with the drawn DILFD failed the spur bench at tt, ss and ff: the lock run rested at -46.4 ps at tt against the 1.41 ps that the held run's probes predicted. The lock run starts from the held run's saved state, written by ngspice as .ic lines. Magic names unlabelled nets with a trailing '#' (a_n6498_16228#, the varactor gate of a slice), and ngspice left every such node out of the saved state. Those nodes, behind 240 kohm, then started from the operating point and not from the held run, and the charge that they drew while settling moved the loop's resting phase. The loop and model benches met their rows in that run.

layout/merge.py now drops the '#' from the extracted netlist's net names, and the layout labels the tuning node and the ladder taps with their schematic names, which the model's fits probe. The spur bench at tt then rested at -3.16 ps against 1.41 ps predicted and gave -86.97 dBc (scratch run of the spur bench on the extracted DILFD).
