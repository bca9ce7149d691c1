# Charge pump: short pulses deliver too little charge

The source-steered pump (each unit's source switched between an output cascode and a dump cascode) delivered far less charge than its DC current on PFD-length pulses. In a periodic run at tt and 156.25 MHz with 200 ps dn pulses, the charge grew by only 49 to 59 uA times each extra width of up pulse, against 99 uA in DC, and equal 200 ps pulses left a net 16 fC a cycle. The cause was the output cascode's source node, which drifted while its switch was open and had to be recharged from the unit's own current at every turn-on, together with unequal up and dn driver delays. The pump now steers at the summed cascode drains through two equal transmission gates, one to vctrl and one to a dump node that a unity-gain follower holds at vctrl, so no node inside a unit moves when the pump switches. The up and dn drivers are one cell with one load. With the real bias and PFD driven through 100 ohm, the cp bench (schematic) gives a charge gain of 102 to 113% of the DC current for +-100 ps at tt and a mean current of -0.58 to +0.01 uA at zero offset over vctrl 0.5 to 1.3 V. The remaining excess of gain and the zero offset at 1.3 V are described in the note on the charge gain near zero.
