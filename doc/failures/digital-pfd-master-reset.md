# PFD flop set itself again after each reset pulse

In the first PFD the reset reached each master latch only through a nor and the latch's minimum keeper. The pfd bench at ss (1.71 V, 125 C), on the schematic, then found no pulse width, because up rose a second time about 200 ps after each reset and stayed high for the rest of the reference cycle.
The reset pulse lasts only as long as the slave path takes to clear the output, about three gate delays, and the keeper had not turned the master over when the pulse ended. The transparent slave then set the output again.
A 1 um pfet was added to pull the master node high directly from rst_n. With the keeper's pull-down still switched by the clock, that pfet had to overcome it, and the same bench then failed at slow-cold (ss, 1.71 V, -40 C) in the same way and oscillated with a 235 ps period at ff (1.89 V, -40 C).
The keeper's pull-down is now cut by rst_n instead of by the clock, so nothing fights the pfet. The master settles in two gate delays, within the pulse, and the pfd bench finds all six widths at tt, ss, ff, slow-cold and fast-hot.
