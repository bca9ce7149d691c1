# Model run too slow for the reference sweep

The first real-number model stepped the Vctrl network every 2 ns, and every 50 ps while the pump drove, and integrated the VCO's phase with the trapezoidal rule between those steps. One 20 us run from reset took 8.5 CPU seconds in Icarus, against the 5.6 s a run that a sweep of 32 reference frequencies can afford within 3 CPU minutes.
Icarus spends about a microsecond on each statement, so the cost followed the number of network steps (27,000 in a run), most of them idle steps and pump steps while Vctrl sat against a rail during acquisition.
The network now moves only on a new input, on a sample request from the divider chain at a predicted fb rising edge, and on a step while the pump drives that ends before Vctrl can reach a compliance knee. Each step is exact and also returns the exact mean of both tuning nodes, from which the VCO and the DILFD integrate their phase, so no idle steps are needed. Past its knee each side of the pump is a conductance to its rail, handed to the network as a Norton source, so a railed acquisition takes a few steps instead of thousands. A 20 us run now takes 2.3 to 2.9 CPU seconds on a loaded machine with the nominal parameter set.
