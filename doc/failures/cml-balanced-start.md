# CML divider stayed at its balanced point

The first transient run of cml_div2 with cml2cmos at tt (schematic) showed both divider outputs resting at 1.64 V and the converter output held low. The divider and its clock drive are exactly symmetric, so the operating point is the balanced state, and a noiseless transient has nothing to move it away. A real divider leaves this state through its mismatch and noise. The cml_div2 bench therefore sets the slave outputs to 1.7 V and 1.3 V with .ic, and it does the same for the VCO tank. Every deck that places cml_div2, the top level included, needs such an initial imbalance.
