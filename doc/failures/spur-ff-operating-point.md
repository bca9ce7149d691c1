# Spur bench at ff: operating point lost the lock start

At ff (1.89 V, -40 C) the lock run's operating point failed with gmin and source stepping, and ngspice fell back to its transient operating point, which does not apply .ic. Vctrl started near 0 V instead of the fitted lock point (1.066 V), fb was 3.1 ns from ref in the measuring window, and the bench stopped with an error rather than print a figure. The VCO with its tail held off and the pump each needed stepping at that corner, and together neither stepping method converged, even with Vctrl held by a source.
The lock run now starts from a held run. Vctrl is held at the lock point by a source for a few reference cycles while the pump's dump follower settles (the transient fallback leaves it 0.6 V off, and the pump's charge a cycle settles within three cycles), the detector sees its first edges and is left reset, and the node voltages at the end are written with wrnodev. The lock run takes them with uic, so it needs no operating point of its own.
