# DILFD lock test opened too early, then too short

The first dilfd_lock searches opened their window 10 ns after the sine started and found 8.5% below twice f0 in band 7 at tt (schematic, bias from res_high_po feeds). A 50 ns scratch run at 9% below showed the DILFD slipping by half an output cycle between 9 and 11 ns and then holding its phase within 0.025 of a cycle for the next 70 cycles, so the point was locked and the bench had read it as unlocked. At 9.5% above, the phase kept slipping for the whole run. The window now opens at 12 ns.

On the extracted layout at ss in band 7, 40 ns scratch runs lock at 4.5% on either side and slip at 5%, judged offline with the bench's rule. The point 4.5% below passes only from a 12 ns start. A window shortened to 10 cycles to save time passed the slipping point 5% above when it opened at 16 or 20 ns, because the slip is slow near the edge, while the 15-cycle window failed it from every start. The bench keeps 15 cycles and reads 4% there with its 1% steps, so its ranges are lower bounds.
