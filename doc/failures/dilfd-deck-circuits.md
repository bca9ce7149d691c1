# DILFD benches paying for tanks they had stopped

dilfd_track held a tracking pair (the VCO driving a DILFD) and a sine-driven copy of the DILFD, and stopped whichever was not measured by setting its bias to 0 V. dilfd_lock held the VCO with its load DILFD beside the sine-driven DILFD, and stopped the VCO by its supply for the lock search. ngspice evaluates every device at every time step, quiet or not, so the stopped tanks took a large share of both benches. dilfd_track took 437 CPU seconds at tt and dilfd_lock 145 (signoff sim of the old decks, one thread, VCO schematic and DILFD extracted, with other jobs loading the machine).

The first attempt chose the circuit with `.if` on a parameter and switched it with alterparam and a reset. No deck with an `.if` line parses with the kit's combined models. ngspice then keeps every model card, because it cannot tell which ones the branches use, and the combined SKY130 models hold unused cards whose parameters no corner file defines (45 undefined at tt, such as rrdl and crdlm1). A netlist loaded with `source` from the control section does not help either, because a deck bench has no file holding the corner's header.

Each bench is now a command (benches/deckrun.py) that runs one deck. Every circuit of the deck is a `.lib` section. The runner writes each section as a netlist of its own, with $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the deck's includes, and the control section loads them in turn with `source` and `remcirc`. A failed measure voids the run unless the bench lists it in --may-fail, as before. In the same kind of run at tt dilfd_track gives the same figures to five digits (4.4263 GHz against 4.42631, 5.49808 GHz, and 10.5, 10.5, 14.5 and 14.5%) in 114 CPU seconds, and dilfd_lock the same ranges in 101 seconds. The VCO's measured swing in dilfd_lock moved by 0.1% (0.2970 to 0.2968 V a side in band 7), because the sine-driven DILFD no longer loads Vctrl and the bias block during the VCO runs.

At ss the new dilfd_track read 3.5% below 4.7 GHz where the old deck read 3%, and its other figures agreed (4.2298 and 5.2816 GHz, 6, 7 and 9.5%). The point 3.5% below is still pulling in when the window opens. In a 64.5 ns scratch run of the sine-driven circuit at ss its error over 15 cycles was 2.9e-4 from 16 ns, just inside the 3e-4 bound, and fell to 1.4e-5 from 56 ns, while the point 4% below kept slipping (errors of 1.5e-3 to 3.0e-2). A time-step history without the stopped tanks was enough to move the first window across the bound, so the old 3% was half a step low.
