# dilfd_track window too short for the slow corner

At ss (1.71 V, 125 C, passives high) the first dilfd_track run printed no figures, because the VCO in band 6 at Vctrl 0.35 V ran near 4.3 GHz and its 30-cycle count did not fit in the 7 ns window after settling. The failed measure marked the VCO as dead, so the bench withheld every figure rather than report a false span. The same window would also have cut short the low side of the locking search below about 2.1 GHz at the DILFD. The tracking runs were lengthened to 19.5 ns and the sine-driven runs to 24.5 ns, which leaves an 8.5 ns window for counts down to a 4.0 GHz input in the sweep and a 3.8 GHz input in the search.
