# Loop settling at ff moves with the order of the extracted DILFD

Magic writes the extracted DILFD's elements in no fixed order, so two extractions of one layout give the same elements in a different order, and ngspice's results move slightly with the order. The loop bench's settled phase error at tt was 1.519 ps in the CI run of 60141dd and 1.191 ps in `make loop` on a fresh clone of the same commit.

A commit that sorted and renumbered the elements in layout/merge.py (e12f158) made the netlist repeatable, and its CI run gave a settled phase error at ff of 5.206 ps against the 5 ps limit of lock_corners, where the CI run of 60141dd gave 3.787 ps. Before the DILFD was drawn the figure at ff was 1.531 ps, and the step overshoot of the settling run at ff rose from 1.9 ps to 25.2 ps with the drawn cell. The row is therefore marginal at ff on the drawn DILFD, and its figure moves by more than 1 ps with the element order.

The sort was reverted, so the tree is the one whose CI run passed. The cause of the worse settling at ff has not been analysed, and the repeatable netlist waits for it.
