# comp decided with the previous answer near the supply

The first comp, with a tail of w=4 l=0.15 and its StrongARM outputs driving the NAND set-reset latch directly, gave the wrong answer with +20 mV at a common mode of vdd - 0.2 V, in a 140 ns transient of comp_trip at tt.
The +20 mV decision stayed at 0 for two edges, while the same cell decided correctly at vdd - 0.45 V.
Near the supply the pair is so far in strong inversion that the drain nodes fell in about 60 ps, so the integration phase had almost no gain.
The NAND gates also load the two outputs unequally, depending on the state that the latch holds, and that asymmetry won over the input.
The tail is now w=1 l=1, which caps the current and keeps the pair near moderate inversion, and each output drives its own inverter before the set-reset latch, so the load no longer depends on the stored state.
comp_lo received the same two changes.
