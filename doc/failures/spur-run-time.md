# Spur bench over its CPU budget

The first lock run of the spur bench (transistor reference receiver, PFD, pump, filter, bias and both tanks with their tails off, fitted phase integrator for the VCO and divider chain) ran 160 reference cycles at reltol 1e-5 with a 20 ps step cap and did not finish within the 10 minutes allowed at tt, against a budget of 3 CPU minutes a corner. Scratch runs of 20 cycles at tt took 86 s at that tolerance and 36 s at reltol 1e-4 with a 100 ps cap.
Half of the time points followed the idle tanks, which ring at 2.5 and 5 GHz after every pump edge. Below 1 GHz the coils' inductance is under 8 ohm against the kilohms of the varactor networks, so the lock run now shorts it and keeps the coils' resistance and substrate branches. The tuning-node ripple changed by 0.5 to 0.9 dB with that change, within the spread of the step and tolerance checks of the same runs. KLU took another third off every run, and the fit runs were cut from 14 ns to 9.5 ns, which moves the fitted frequencies by less than 0.1 MHz.
The lock run still costs about 1.6 s a reference cycle at tt and 1.9 s at ff at reltol 1e-5, so it now starts at the resting phase found by the held run's probes and needs 16 settling cycles before its 20-cycle window. The bench takes 121 to 132 CPU seconds a corner (spur bench, schematic, tt, ss and ff).

At the slow and cold crossing the bench took 215 CPU seconds, against 3 minutes a corner. A profile of its runs gave 9.5 s to each of the five fit runs, 39 s to the held run, of which 14.5 s went to an operating point that fails gmin and source stepping and falls back to ngspice's transient, and 120 s to the 36-cycle lock run, where a quarter of the 16,456 points were rejected. Most of the lock run's points follow the ref and fb edges, about a fifth of them in the steps that ngspice cuts after the ref pulse's corners. A vntol of 1e-6 took 4% of the lock run's iterations off and a larger iteration limit none, so neither is used.
The fit runs now stop at 7 ns. Their 4.5 to 7 ns window reads within 0.05 MHz of the 4.5 to 9.5 ns window of the same runs (11 to 13 rising edges, at tt and at the slow and cold crossing). The lock run, from the same probed start, settles 12 cycles and fits the ripple over the next 12. Over the 36 cycles of the earlier lock runs, that window gives a spur 0.29 dB (tt) and 0.26 dB (ss_cold) above the 20-cycle window after 16 cycles, and a resting phase 0.39 and 0.11 ps later. The held run and its probes are unchanged. The bench then gave -87.90 dBc at tt and -77.19 dBc at ss_cold, against -88.28 and -77.47 dBc before (spur bench, schematic). The old and the new bench, run side by side at ss_cold by hand on the same machine load, took 173 and 134 CPU seconds.
