# Spur bench over its CPU budget

The first lock run of the spur bench (transistor reference receiver, PFD, pump, filter, bias and both tanks with their tails off, fitted phase integrator for the VCO and divider chain) ran 160 reference cycles at reltol 1e-5 with a 20 ps step cap and did not finish within the 10 minutes allowed at tt, against a budget of 3 CPU minutes a corner. Scratch runs of 20 cycles at tt took 86 s at that tolerance and 36 s at reltol 1e-4 with a 100 ps cap.
Half of the time points followed the idle tanks, which ring at 2.5 and 5 GHz after every pump edge. Below 1 GHz the coils' inductance is under 8 ohm against the kilohms of the varactor networks, so the lock run now shorts it and keeps the coils' resistance and substrate branches. The tuning-node ripple changed by 0.5 to 0.9 dB with that change, within the spread of the step and tolerance checks of the same runs. KLU took another third off every run, and the fit runs were cut from 14 ns to 9.5 ns, which moves the fitted frequencies by less than 0.1 MHz.
The lock run still costs about 1.6 s a reference cycle at tt and 1.9 s at ff at reltol 1e-5, so it now starts at the resting phase found by the held run's probes and needs 16 settling cycles before its 20-cycle window. The bench takes 121 to 132 CPU seconds a corner (spur bench, schematic, tt, ss and ff).
