# Model fits: divide check failed on a settling tank

At ss_cold the model bench stopped on its first tank runs with "the DILFD does not divide by 2 at band 6, 0.855 V (VCO 4.3971 GHz, DILFD 2.1992 GHz)". The check compared the VCO's mean frequency with twice the DILFD's, each taken from its own edges after 3 ns, and allowed a ratio error of 3e-4. The two sets of edges span different stretches of the run, and the tank was still settling from its start, so the ratio read just over 3e-4 off (0.99971 as printed) with the DILFD locked. The same deck run for 40 ns showed exactly two VCO edges for each DILFD edge from 3 ns on.

The check now reads the DILFD's phase against the VCO's over one window, from the first to the last VCO edge of the measured stretch. At each DILFD edge the VCO's phase is interpolated from its own edges, less two cycles for each DILFD cycle, and the spread of that difference must stay below half a VCO cycle. Settling moves it by a few hundredths of a cycle at most (0.029 over the tank runs at ss_cold, read from 1 ns as the note on the tank start describes), while a slipped cycle moves it by one or more. The largest spread over a corner's tank runs is printed as fit_divide_departure_max_cycles. Note that a DILFD running free a few percent off half the VCO drifts by less than half a VCO cycle over the 2.5 ns window and passes this check. Its locking range is held by the dilfd_track rows and by the model's own DILFD, which stops a run that leaves the fitted range.
