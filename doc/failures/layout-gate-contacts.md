# Lone gate contacts of short single-finger transistors below the metal1 area

Magic's generator gives a single-finger transistor with a 0.15 um gate a 0.29 by 0.23 um metal1 pad on each gate contact, 0.067 um2 against the 0.083 um2 minimum (met1.6). Where the layout uses only one of the two contacts, the other is a lone pad and fails. In the DILFD this hit the six bank inverter transistors and the replica diode (21 errors in Magic's DRC). The layout script widens both pads of such transistors to 0.42 um. Several fingers do not need this, since their contacts alternate sides and the gate bars join them.
