# Model bench over its CPU budget

## Three corners

The last CI run took 406, 1058 and 463 CPU seconds for the model bench at tt, ss and ff, against budgets of 360, 600 and 360, and the filter-resistor fault runs the bench a second time at every corner. Run alone on this machine the unchanged bench took 305.7 s at tt and 365.1 s at ff. Timing every ngspice run by its own child's usage (the bench's per-stage sums count parallel runs twice) showed where the time goes. At tt the fits took 191 s, of which the 24 VCO tank runs (5.5 ns with every load of the tank, about 5.5 s each) took 135 s, the two DILFD locking-range holds 21 s and everything else 35 s. The 32 model runs took 78 s, the 32 AC runs of the Vctrl network at the lock points 30 s and the direct Kvco check 11 s. At ss the noise budget took 570 s, of which 552 s went to its kick transient and the kick-free run that places the kicks, and 10 s to all of its .noise runs.

The following were cut.

| Change | Saving |
|---|---|
| Model runs end after 1.3 us held in lock (see the note on early ends) | 77 to 41 s at tt, with the FM transfer in the model |
| Vctrl network measured along each lock band at most 0.1 V apart and interpolated, 16 to 17 AC runs instead of 32 | 30 to 15 s at tt |
| Direct Kvco check at the worst lock points dropped | 2 tank runs |
| ISF from 24 kicks instead of 48, fitted with five harmonics | 552 to 291 s at ss |

The following were tried and not taken: shorter tank runs (see the note on the tank window), fewer tuning-grid points (the local Kvco at the lock points moved by up to 5%), KLU (7% faster on a tank run, slower on the hold and network runs), the CML divider and the output buffer replaced by their input capacitances (17% and 44% faster), because the tuning table must be measured with the real loads, and fewer held-tank points for the noise budget, which cost almost nothing.

The FM transfer adds six tank runs with current pushed into one varactor slice. Measured the same way, the bench now takes 296 s at tt, 576 s at ss and 396 s at ff (model bench runs with the FM transfer, on a machine shared with other runs, where the tank runs at ff averaged 9.2 s against 7.8 s in the run before). ss is within its budget. tt and ff are not if CI again runs about 30% slower than this machine, because the 28 tank runs alone take 170 to 260 s. Meeting 360 s there needs fewer tank runs, for example measuring only the bands that the band search can visit, with a check that no other band was visited.

The ISF's kicks were cut from 48 to 24 after a comparison in model bench runs at ss with the FM transfer. With 48 kicks the bench gave an estimated jitter of 0.368 ps, and the two interleaved halves of those 48 kicks, taken alone, gave 0.358 and 0.377 ps. The 24-kick run gave 0.384 ps, 4.5% above the 48-kick run, and its two transients took 291 CPU seconds against 552. The spread comes mostly from the cycle average of the tail node's ISF (a pushing of -4.70 GHz/A with 24 kicks, -4.44 GHz/A with 48), which sets how far the bias references' flicker is upconverted. The 32 held-tank points cost 10 CPU seconds in all, and taking every other one moved the estimate by less than 0.01%, so they were kept.

## Five corners

With the crossings the bench runs at five corners, and the noise budget at ss and ss_cold, where the jitter rows are. The plan prices the bench at 240 CPU seconds a corner without the noise budget, and the noise budget at 300 CPU seconds at each slow corner. The table gives the bench's CPU seconds by part before the cuts below (runs h-model-CORNER-base, commit ae7c2c5) and after them (runs h-model-CORNER-fin, commit 0a9b553). Each pair was run one corner at a time on this machine, beside other simulations with a load average of 1.5 to 6 on 8 cores, which moves a run's CPU time by up to half.

| Corner | Fits | Model runs | Lock networks | Bench without noise | Noise budget |
|---|---|---|---|---|---|
| tt | 174.0 to 144.7 | 26.1 to 38.4 | 10.2 to 13.0 | 210.3 to 196.0 | |
| ss | 219.3 to 136.0 | 38.6 to 43.0 | 10.0 to 11.3 | 267.9 to 190.3 | 280.1 to 177.9 |
| ff | 316.7 to 170.0 | 40.6 to 40.8 | 15.9 to 13.3 | 373.2 to 224.2 | |
| ss_cold | 263.8 to 135.2 | 42.4 to 41.2 | 21.5 to 13.9 | 327.7 to 190.4 | 306.3 to 166.2 |
| ff_hot | 169.8 to 133.2 | 35.7 to 42.9 | 16.2 to 15.0 | 221.7 to 191.0 | |

The lock networks before the cuts are the rest of the total, so they include the bench's own Python time (2.6 to 5.1 s after). The following were cut.

| Change | Saving |
|---|---|
| Tank runs start near their settled swing and are read from 1 to 3.5 ns in place of 3 to 5.5 ns (see the note on the tank start) | about a third of each tank run's transient |
| Tank runs go to source stepping at once, since at ff Newton and both gmin steppings fail first | 3 s a tank run at ff, nothing elsewhere |
| The runs of one band share one ngspice session: the central band's twelve runs in two sessions, each other band's four in one | 0.5 to 0.8 s a run |
| Only the bands that the band search can try are run at vdd/2, one level of the search at a time, with the central band's two neighbours | two or three bands a corner (25 or 26 tank runs in place of 28, and 29 in place of 32 at ff) |
| The DILFD's locking-range holds run at 8 ps, the step of the free-running run that sets their centre, in place of 4 ps | half of 20 to 25 s |
| The noise budget's kick-free run takes 50 steps a cycle in place of 200, and its times are scaled by trap's phase error before the kicks are placed on them | 148 to 37 s at ss_cold |

The band search is followed in the fits with its keep rule (127 of 128 fb2 edges), one edge of count and 0.5% of frequency either way, so that a band near a decision is taken both ways. A band it cannot reach gets a frequency at vdd/2 from the measured bands' geometric step and is printed as such. After the model runs every band that any run visited must have been run at vdd/2, and every lock band along Vctrl, or the bench measures it and repeats every model run. The kick-free run at 50 steps a cycle places the last kick within 6 degrees of where a run at 200 steps would (0.4 to 5.9 degrees over one run at ss_cold), and the kicks' own phases still come from the kicked run. The largest placement error was 4.4 degrees at ss and 7.2 degrees at ss_cold, against 1.5 degrees before at ss, and every node's kicks still leave no gap over 45 degrees. The estimated jitter moved from 0.4040 to 0.4053 ps at ss and from 1.1930 to 1.1822 ps at ss_cold, with the budget's lock point moved by 4 and 12 mV by the tank start as well.

The following were tried and not taken. Lock bands predicted from the search and the Vctrl check measured no fewer bands than the reach of the window, once a margin for the predicted rows' error (up to 33 mV of Vctrl) was allowed. A .nodeset from another tank run's operating point took longer than source stepping. Source stepping for the clock chain, comparator, duty and pump runs gained nothing steady, and the clock chain's operating point still takes 3 to 4 s of its 6 to 9 s. The Vctrl network runs spend 0.9 s of each point on the operating point and almost nothing on the sweep, so a coarser sweep saves nothing. The model runs cost about 0.1 s a microsecond of simulated time, so they fall only with fewer or shorter runs, which would drop figures.

## Noise budget inside the model bench

The plan made the noise budget a bench of its own (noise), so that a fault on the model's rows would not rerun its transients. The locked jitter rows read model.jitter_ps at ss and ss_cold, and a bench named noise would print noise.jitter_ps, which those rows cannot read. The noise budget therefore stays a module of its own (benches/noise.py) that the model bench calls at ss and ss_cold only, after its own fits and lock points, and never at tt, ff or ff_hot. The filter-resistor fault reruns the model bench, and so the noise budget, at both slow corners.
