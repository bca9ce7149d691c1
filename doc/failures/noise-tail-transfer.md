# Tail flicker through the held-tank transfer

The first noise budget upconverted the tail current's flicker with the tank's ISF times the tail's transfer into the tank, taken from DC operating points with the tank held at instants of its waveform. That predicted a frequency pushing of -9.4 GHz/A for current into the tail node, against -3.9 GHz/A measured directly at ss (two transients with +-100 uA into the tail, band 2, Vctrl 0.89 V). A held tank has no tail-node dynamics at the carrier's harmonics, and the tail node carries the pair's source and drain capacitance, so the DC split of a slow tail change between the two sides is not what the oscillating pair does.
The kick transient now also kicks the tail node, in turn with the tank, and the tail source with everything that feeds it (mirror, filter and bias) takes the tail node's own ISF, harmonic by harmonic. Its cycle average gives -4.35 GHz/A, within 11% of the direct measurement. The held-tank points still serve the sources at the tank.
