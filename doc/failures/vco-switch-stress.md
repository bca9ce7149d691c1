# VCO bank switches stressed beyond 1.8 V when off

A transient of band 0 at vctrl 0.35 V showed the inner node of an off bank unit swinging between 1.38 V and 2.23 V at tt and up to 2.47 V at ff (1.89 V, -40 C), with the switch gate at 0 V.
The inner nodes were held at vdd through the pull resistors when the bit was clear, and because the switch's off capacitance is small against the unit MIM they follow nearly the whole tank swing, so the gate oxide of every off switch saw up to 2.5 V.
The off-state level now comes from the 0.8 V tap of the varactor ladder, which supplies the bit inverter of each unit.
The same run then gives 0.39 V to 1.45 V on the inner node at ff, so the junctions stay reverse biased and the gate sees at most 1.45 V.
The higher junction capacitance at the lower bias moved the top band down by 0.5%, which the fixed MIM took back.
