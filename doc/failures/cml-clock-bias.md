# Clock bias at vdd/2 starved the tail at slow-cold

The plan biases the divider's AC-coupled clock gates near 0.9 V. With the gates at vdd/2, a run of the cml_div2 cases at slow-cold (ss, 1.71 V, -40 C, schematic) left the tail drain at 0.1 V. The tail then lost a quarter of its current, and the divider output swing fell from 0.43 V to 0.30 V. The cause is the stack of clock and tail devices, since the clock device alone needs about 0.8 V from gate to source at that corner. The res_high_po divider now sets the clock gates at 0.6 vdd (1.03 to 1.13 V), which leaves the tail drain about 0.2 V at slow-cold and more elsewhere. The gates are still set by the divider alone, so the DILFD common mode has no effect on them.
