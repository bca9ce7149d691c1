# Limit cycle in the settling run with the first pump

With the first charge pump, the settling run of the loop bench (behavioural VCO and dividers, transistor refbuf, PFD, pump, filter and bias) did not settle to a steady phase. It hunted with a period of about 13 reference cycles, giving 5.8 ps peak to peak at tt and 21.6 ps at ss against 5 ps.
A bench with the real PFD driving the pump into a held Vctrl showed that the pump's mean output current was not linear near zero phase offset, and that its charge on PFD-length pulses was about half of what its DC current implied.
The output cascode's source node sagged while its switch was open, so every pulse started with a charge error that depended on the pulse width.
The pump was rebuilt to steer its current at the cascode drains, with the dump node held at Vctrl by an amplifier. With it the settling run settles to 0.001 ps (tt), 0.000 ps (ss) and 0.206 ps (ff) peak to peak.
