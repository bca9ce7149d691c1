# Correction sign decided by a delay estimate

The loop bench first took the sign of the Vctrl correction from one ten-cycle transistor run, in which the reference was placed 100 ps ahead of where fb rests in the settling run.
At ff (schematic) the measured lag came out 25 ps on the wrong side of the resting phase and the bench printed a correction sign of -1, although the loop corrected correctly.
The placed and the measured lags differed by 55 ps at tt and ss and by 125 ps at ff. The placement relied on a separate estimate of the reference receiver's delay, with a lighter load than in txclk_top, and on the resting phase of the settling run, whose fb comes from a behavioural divider.
The bench now runs the ten cycles twice, with fb 100 ps later and 100 ps earlier than the resting phase, and takes the sign from the difference of the lags and of the C1 voltage changes between the two runs. Neither estimate enters the sign any more.
