# Duty bench: the first SAR decision saw the detector still settling

d_cosim starts its outputs at 0, so the DAC sits at code 0 in the operating point and takes the RTL's reset value of 32 only when the transient starts.
Code 0 leaves about 130 mV across the detector, which decays with the detector's 10 ns time constant.
With the SAR started at 6.4 ns, the detector at code 32 read -2.93 mV at ss just before the first decision. The duty that the same run read at code 32 at 4 ps, 49.987%, corresponds to about -0.35 mV at the DAC step of 4.37 mV, so the first decision saw an error of more than half a step.
In the chip the code rests at 32 from reset through the band search, so the bench then released reset at 40 ns and started the SAR on the edge at 44.8 ns. The detector at code 32 read -0.27 mV at ss before the first decision.
That wait cost 38.4 ns of every trim. The MSB now leaves the d_cosim wrapper inverted and its bridge inverts it back, so the DAC sits at code 32 in the operating point and the SAR starts on the first edge at 6.4 ns. At ff, with the trim otherwise unchanged, the detector then read -0.48 mV before the first decision against -0.52 mV with the wait, and -0.69 mV before the second search's first decision against -0.48 mV. Changes of that size also come with the trim's step and with the carrier's phase at the clock edges (see the note on the duty bench's run time).
