# ISF kicks bunched by a period the kick deck does not run at

The model bench at ss stopped in the noise budget with "the tank kicks leave 83 degrees of the cycle unsampled". The kicks were spaced by a fixed 12 + 1/48 cycles of the nominal period, 1/(32 fref), so that each kick fell 1/48 of a cycle later in the VCO's phase than the one before. The lock point came from the model, whose VCO table was measured in the tank bench with the CML divider as its load. In the kick deck, with that divider replaced by its input capacitance and run at 200 steps a cycle, the oscillator ran at 204.26 to 204.31 ps against a nominal 204.22 ps, because its slow nodes were still settling during the kicks. Across 48 kicks, 577 cycles in all, that difference moved the phase of the later kicks by up to 0.15 cycle, and the tank kicks covered only part of the cycle. A period measured in the cycles before the first kick does not fix this, because the slow-node drift still leaves a 52-degree gap.
The budget now runs the kick deck once without kicks, places each kick on that run's own crossings at (j + 1/2)/48 of its cycle, and takes each kick's phase from the crossings of the kicked run. The coverage check is kept. The kick-free run also gives the held-tank operating points, now taken from the cycle in the middle of the kicks, and the period that scales the ISF.
