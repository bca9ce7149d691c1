# Loop bench over its CPU budget

The loop bench must fit about 15 CPU minutes a corner so that the whole sign-off stays within 200 CPU minutes with the duty bench and the flow. The CI run of e12f158 took 25, 20 and 27 CPU minutes at tt, ss and ff (extracted DILFD), of which the settling run took 969, 725 and 1000 s, the ten-cycle transistor runs 464, 409 and 506 s and the fits 69, 65 and 100 s.

The settling run's cost was measured in locked-start scratch decks at ff (0.1 us, 50 ps cap, default truncation tolerance). The run took 23.0 s with both tanks, 16.0 s without the DILFD and 14.9 s without either tank, so the extracted DILFD carries about 30% of it and the VCO tank about 5%. Device evaluation took 70% of the time, and each time point needed about four Newton iterations.

The settling run cannot simply be shortened. It starts at the preset Vctrl, which lies 190 mV below the lock point at tt and 80 mV below it at ff, and C1 then charges through the filter resistor with a time constant of about 0.8 us. At tt the phase error fell below 5 ps only after 2.9 us in the CI run of e12f158, and the step at 3.25 us leaves 0.3 us of margin. At ss, where the preset lies 4 mV from lock, the run was settled within 0.8 us. With the detector solved accurately the tail is slower at tt, where the phase error still stood at 10 ps and fell by 0.2 ps a cycle when the step came (run loopc/tt_new), so a settling run that ends only when the loop rests within 2 ps would be about 1 us longer there.

The fix for the detector's charge errors (Detector charge resolved too coarsely in the settling run) raised the settling run's cost, because a truncation tolerance of 1 takes about 60% more time points. The table gives the loop bench's CPU time with it (extracted DILFD, sorted netlist, one corner at a time beside other work on the machine).

| Corner | Run | Fits (s) | Settling run (s) | Transistor runs (s) | Total (min) |
|---|---|---|---|---|---|
| ff | loopc/ff_sorted | 85.8 | 1662.0 | 460.2 | 36.8 |
| tt | loopc/tt_new | 62.5 | 1748.4 | 351.3 | 36.1 |
| ss | loopc/ss_new | 58.6 | 921.2 | 350.0 | 22.2 |

Two cheaper step controls were tried in locked-start decks at ff (0.3 us) and not kept. A 100 ps cap with the tolerance of 1 took 104 s against 94 s with 50 ps, because the tolerance sets the steps near the edges, and it moved the fb receiver's delay by 8 ps. Extra breakpoints from 150 ps before to 650 ps after each reference edge with a 200 ps cap took 109 s.

This is not fixed. Against the CI run of e12f158 the three corners together take 95 CPU minutes in place of 72. The loop bench at the 15-minute budget needs either a settling run that ends as soon as the loop has settled, which would save most of the run at ss and little at tt, or fewer devices in the settling deck at the same accuracy. ngspice 45 in pipe mode stops a transient on a condition, takes `alter` on a source and resumes (checked on a three-element deck), which would let the bench switch its reference to a delayed copy once its own check finds the loop settled.

## Settling run stopped at rest

The architecture's budget gives the loop bench 12 CPU minutes a corner. The settling run now starts at the model's resting Vctrl with fb 540 ps late, stops once the loop is at rest and takes the reference step in the same run, in ngspice's pipe mode (the bench stops the transient every five cycles, reads the phase error and raises a select node that moves the reference source to a copy 200 ps later). The ten-cycle transistor runs start from the model's resting phase and run beside it, so at most two ngspice processes run at once.

Three changes cut the time of each run at the same accuracy. The settling deck shorts the coils' inductance, as the spur bench does, and both decks use KLU. In a locked-start settling deck at tt (0.1 us, 50 ps cap, truncation tolerance 1) the run took 39.4 s as before, 34.3 s with KLU, 30.9 s with the coils shorted and 24.3 s with both. The pump's charge a cycle into a held Vctrl at tt was the same to 1 aC at every offset from -40 to +30 ps with and without both. The ten-cycle run took 247 s with KLU against about 360 s without. Each deck also saves only the vectors that the bench reads.

The settling run's length is set by the filter's slow pole (Settling run resting in its filter's slow tail). From C1 and Vctrl at the model's lock it took 195, 90 and 320 cycles at tt, ss and ff to meet the rest check, 1.3 to 2.1 us, and the bench took 12.5, 8.8 and 17.6 CPU minutes. With C1 and Vctrl placed below the lock by the pull-in's charge, it rests within 115 cycles at every corner (0.63 to 0.76 us). The table gives the bench's CPU seconds by part (schematic with the extracted DILFD, one corner at a time, with up to four other helpers' simulations on the machine). The runs in the first three rows started at the model's lock.

| Corner | Run | Fits | Model | Settling run | Ten-cycle runs | Total (s) | Total (min) |
|---|---|---|---|---|---|---|---|
| tt | h-loop-tt2 | 73.1 | 2.9 | 392.9 | 274.8 | 750.7 | 12.5 |
| ss | h-loop-ss1 | 57.7 | 2.0 | 197.7 | 266.6 | 526.9 | 8.8 |
| ff | h-loop-ff1 | 89.8 | 2.6 | 605.1 | 340.6 | 1053.6 | 17.6 |
| tt | h-loop-tt3 | 61.8 | 2.1 | 170.0 | 258.0 | 494.7 | 8.2 |
| tt | h-loop-tt4 | 65.2 | 3.4 | 239.8 | 274.6 | 585.9 | 9.8 |
| ss | h-loop-ss3 | 57.6 | 3.5 | 247.4 | 290.8 | 602.6 | 10.0 |
| ff | h-loop-ff2 | 80.1 | 1.9 | 263.9 | 328.7 | 677.4 | 11.3 |

The runs h-loop-tt3 and h-loop-tt4 gave the same figures to every printed digit, and their settling runs took 170.0 and 239.8 s, so the CPU time moves by up to 40% with the load on the machine. The same bench before these changes (run h-loop-base-tt of f84e0b3 at tt, on the same machine) took 39.3 s of fits, 1368.4 s of settling run, 1.9 s of model and 401.0 s of transistor runs, 30.2 minutes. Its fits took 39.3 s against 58 to 90 s in the runs above, from the same fit decks, and the difference was not looked into. The ten-cycle runs are now the largest part at every corner, and the fits the next.
