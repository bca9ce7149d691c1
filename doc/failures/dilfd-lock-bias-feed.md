# DILFD locking range at ss set by the bench's bias resistor

The first dilfd_lock took each ibias from a res_high_po of 0.35 um by 20 um from the supply, as dilfd_free and dilfd_track do. At ss (1.71 V, 125 C, passives high) the bench printed no figures, because the VCO's swing in band 7 at Vctrl 0.35 V was still falling between 6 and 9 ns. A 36 ns scratch run showed it falling from the start-up kick, with a time constant of about 4 ns, to 0.086 V a side, and with a longer VCO run the DILFD locked over only 2% on each side there (schematic), against the row's 3%.

An operating point of the bench showed the cause. The resistor gives the VCO 42 uA at tt, 33 uA at ss and 53 uA at ff, while the bias block delivers 52.3 uA at tt and 52.6 uA at ss (bias bench). At 33 uA the VCO in band 7 sits close to its start-up limit. With the bias block in the bench the VCO swings 0.226 V a side at that setting and the DILFD locked over 5% on each side (scratch run, schematic, ss). The bench now takes the VCO's, the load DILFD's and the sine-driven DILFD's bias from spice/bias.spice. dilfd_free and dilfd_track still use the resistor feeds, so their VCO swing and DILFD current at ss and tt are below those of the loop.
