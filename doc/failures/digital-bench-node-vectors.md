# pfd bench measures blanked by their own preset

The first pfd bench run at tt, on the schematic, reported no pulse width although the waveforms showed the pulses. Every measure was preset with "let up_lead = -1" to catch a measure that found nothing. In ngspice's control language this replaced the node vector up_lead of the same name, so v(up_lead) was a constant -1 and no edge could be found. The preset and measure vectors now carry a width_ or t_ prefix, and no vector in the benches shares a name with a node.
