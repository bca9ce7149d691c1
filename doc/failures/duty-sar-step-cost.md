# Duty bench: the trim transient was ten times over its CPU budget

The SAR takes 84 clk_logic cycles, 1.08 us, and the buffer must run at 4.9 GHz all through it.
At 4 ps steps throughout, 300 ns of the trim circuit (buffer, detector, comparator and bias, 110 transistors) took 131 s, so a whole run would have taken over 8 minutes.
The step was studied at code 32 at tt with the detector averaged from 50 to 60 ns: -1.728 mV at a 4 ps maximum step, -1.735 mV at 10 ps, -1.722 mV at 20 ps and -1.779 mV at 40 ps, against a DAC step of 4 mV at the comparator's input.
At ff with trtol 20 the 40 ps run read -0.448 mV against -0.484 mV at 4 ps, while trtol 40 and 100 at up to 80 ps were off by 0.8 and 0.6 mV.
XSPICE also cuts trtol from 7 to 1 wherever an A device is present, which roughly tripled the steps until xtrtol was set.
The edges at 40 ps steps are too coarse to read a duty from, though: at ff and code 32 the crossings gave 49.54% against 49.976% at 4 ps.
Pulse sources meant to force 4 ps steps over the read windows did not work, because a pulse with no flat top sets no breakpoints, and one with a flat top makes ngspice cut each step after a breakpoint to a tenth of their spacing (25,000 steps in 10 ns).
The trim now runs at up to 40 ps with trtol 20, and the duty is read at 4 ps in a copy of the circuit without the SAR, at code 32 and at the code the SAR loaded.
A run then took 73 to 91 CPU seconds at the three corners and about 88 s on average in the mismatch samples, still above the 60 s asked of this bench. Steps of up to 60 ps at trtol 20 took a fifth fewer steps at ff and moved the detector by 0.1 mV. The cuts that followed are in the note on the duty bench's run time.
