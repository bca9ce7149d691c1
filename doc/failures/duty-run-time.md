# Duty bench: a run over its CPU minute

The plan prices a duty run at one CPU minute (five corners and ten mismatch samples in 15 minutes), and runs took 73 to 91 s. A profile of one run at tt (mismatch seed 1, schematic) gave 53.6 s to the trim, 29,233 points of up to 40 ps over 1.123 us at 3.9 Newton iterations a point, 12.0 s to the 37.5 ns read at 4 ps, 3.8 s to the VCO run and about 3.5 s to loading the four circuits. Almost every trim point sat at the 40 ps cap.

Four changes shorten a run, listed below with their effect at tt.

| Change | Effect |
|---|---|
| Trim steps of up to 50 ps | 23,678 points against 29,178. 55 and 60 ps took 28,760 and 33,627, because truncation error then sets the step |
| Bypass in the trim | device load time 29.5 s against 40.5 s in two trim runs side by side |
| MSB inverted in the d_cosim wrapper and back in its bridge, so that the DAC sits at code 32 in the operating point, and the SAR started on the first edge at 6.4 ns | 38.4 ns less trim (see the note on the first SAR decision) |
| Code 32 held to 19.5 ns, 25 cycles read from 14 and from 20.5 ns, 26 ns in all | 6,542 points against 9,419 |

The gear method at 50 ps took 50,631 points, and reltol 2e-3 or KLU in the trim saved nothing. Bypass in the 4 ps read halved it but moved the duty by up to 0.02% in the mismatch samples, so the read runs without it. Reading 25 cycles in place of 50 moves the duty by at most 0.003% (tt, and seed 9 at tt).

In the ten mismatch samples and the nominal run at tt, both searches and the final code ended on the same codes as before, the duty after trim moved by at most 0.004% and at code 32 by at most 0.002%, the detector before the first decision by at most 0.09 mV, and the DAC step by 0.2 to 0.8% (`signoff sim signoff/txclk.toml duty --corner tt`, schematic). The old and the new deck, run side by side by hand on the same machine load, took 97.6 and 58.0 CPU seconds at tt (trim 72.5 and 40.2 s, read 16.1 and 8.8 s) and 88.5 and 60.2 s at ss_cold. CPU time on this machine moves by a third with the load of other runs, so only runs side by side compare.

At ss and at ff one search now ends one code away from before, because the detector at code 32 sits within 0.05 and 0.13 mV of the comparator's trip there. Before the second search's first decision at ss it read +0.066 mV before and +0.035 mV now, on either side of the trip, and before the first search's first decision at ff -0.52 and -0.39 mV. At ff, 50 ps steps alone moved the readings before the two searches' first decisions by -0.07 and +0.26 mV, bypass alone by under 0.01 mV, and the earlier start alone by +0.04 and -0.21 mV, so the 40 ps trim carries the same uncertainty from the carrier's phase at the clock edges. The final code stayed 32 at every corner.
