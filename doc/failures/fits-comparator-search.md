# Model fits: window comparator trip taken from consecutive decisions

The first comparator fit ramped each input over 32 cycles of the logic clock and read a decision every cycle, with the references taken from the preset block. Every decision kicked the reference taps, and the preset string's 16 kohm tap with its 0.8 pF decoupling recovers in about 13 ns, one clock period, so vref_hi crept 9 mV above its rest level within four decisions. At tt the vdd - 0.45 V comparator then never decided high within +20 mV of the nominal tap. The logic clocks the window comparators once per check (clk_win is a single pulse), so that ramp did not show the trip the logic sees. The fit now bisects each comparator with single decisions from rest, ten runs in one ngspice deck. At tt the trips are 1.366 V and 0.452 V, the high one 16 mV above its tap because the kickback on the tap differs from that on the 1 kohm Vctrl side.
