# Duty DAC range short by a third

With a DAC unit of 12.5 uA, the outbuf bench at tt gave a duty of 46.2% at code 0 and 53.3% at code 63, a step of 0.113%.
The target is about +-5% in 64 steps (0.16% a step).
The unit had been sized from a sine output of 0.3 V, but the buffer switches the pair fully, so the output edges are steeper than a sine's and a given offset moves the crossings less.
The unit is now 17.5 uA (w=2.8 l=0.25), which gives 44.6% to 54.9% and a step of 0.164% at tt.
