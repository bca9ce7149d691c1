# Quantized phase detector in the settling run

The settling run of the loop bench made fb from its fitted phase integrator as a tanh of a sine, a sharp ideal edge of about 40 ps through 100 ohm and 5 fF. Once the varactor networks of both tanks were placed on Vctrl (typical corner, schematic), the phase error stalled on plateaus of 140, 85 and 46 ps for tens of cycles during the pull-in and ended in a 1.5 ps sawtooth with a period of about 14 cycles.
The solver crossed each fb edge with one or two points, because the ideal source carries no charge for the step control to follow, so the detector saw fb at a time quantized by the solver's step pattern. A run with a 1 ns step cap, otherwise the same, rested 19 ps away from the 100 ps run over its last 300 cycles.
fb is now a sine at the divided frequency, squared by a second reference receiver. A sine crosses mid-level where straight steps between solver points put it, and the receiver gives the detector a transistor edge.
The phase error is also no longer read at the detector inputs. There each edge moves by up to 5 ps when the other input switches within a few tens of picoseconds of it, and a sharp edge is placed only to within a solver step, which gave 1.1 ps of cycle-to-cycle scatter in lock against 0.2 ps between the sources. It is taken between the reference source and the sine, each referred to the detector by its receiver's delay measured alone.
Three locked-start runs of 0.6 us (reltol 1e-3 with a 100 ps cap, reltol 5e-4, and a 50 ps cap) still rested up to 20 ps apart, and a run at reltol 2e-3 froze at once. The detector and pump have little gain within about 20 ps of their resting phase, so where the loop rests within that band is not resolved by the settling run.
