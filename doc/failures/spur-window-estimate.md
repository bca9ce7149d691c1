# Spur bench: ripple estimate that moved with the window

The first spur runs (20 kohm VCO feed, fb as an ideal tanh edge, reltol 1e-4) took the tuning-node amplitude at the reference frequency over the last 10 or 20 cycles after removing a straight line. Windows ending 10 cycles apart gave 35 to 63 uV in one run and 66 to 135 uV in another, because the tuning node also wandered by about 0.4 mV peak to peak over 100 ns, and a straight line leaves most of such a wander in the fundamental's bin. The phase error at the detector jumped by up to 2 ps from one cycle to the next at that tolerance, which drives the wander.
The estimate now fits a cubic drift together with the tone over whole cycles, the lock run uses reltol 1e-5, and fb is a sine squared by a second reference receiver. The bench also prints the ratio of the two half-windows' amplitudes.
The same runs placed fb 50 ps earlier than intended, because the start phase was taken from the reference source's delay and not from its 50% point half an edge later.
