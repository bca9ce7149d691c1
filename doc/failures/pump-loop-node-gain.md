# Detector and pump: 0.64 to 0.99 of the DC current per picosecond on the loop's own Vctrl node

The model took the PFD and pump's gain from the charge per cycle at 10 ps fb offsets with Vctrl held by a source, 1.01 to 1.11 times the DC current. In the loop Vctrl is not held. It has no C2, about 0.5 pF of direct capacitance from the varactor networks and the filter resistor behind that, so each pulse's net charge moves it during the pulse. Measured with fb's phase moving 5 ps at 3 MHz on a Vctrl node built as the loop has it, the same detector and pump gave 0.75 to 0.89 of the DC current at ss_cold, and the lock point of least Kvco there (153.024 MHz, band 1, 0.461 V) fell to 1.705 MHz against the 2 MHz row (model bench of 27a2244 at ss_cold, pump of 7f87a0e, schematic with the extracted DILFD).

## Cause

Scratch runs at ss_cold, trim code 2, pump of 7f87a0e, with the filter and the network's fit at Vctrl (0.456 pF direct and its RC branches) in place of the holding source, split it as follows.

| Run at 0.47 V | Charge per unit lag (uA) |
|---|---|
| Vctrl held, fb moving 5 ps at 3 MHz | 166 |
| Loop's Vctrl node, 3 MHz | 137.7 |
| Loop's Vctrl node, 6 MHz | 132.0 |
| Loop's node, dump node driven by an ideal copy of Vctrl | 135.9 |
| Loop's node, 20 pF on every bias line of the pump | 139.6 |
| Loop's node with 1 pF more at Vctrl | 150.5 |
| Loop's node, output cascodes at half width | 143.1 (held 160.1) |

With fb held 8 and 18 ps late the switch pulses were the same on both nodes (the up-dn width difference moved 11.03 and 11.06 ps), so the charge and not the timing is lost. During a pulse Vctrl rises by about 0.2 mV per ps of lag, and the leading side's steered cascode drain, which follows the output while its switch is on, takes part of its source's current to move with it. Neither the dump follower nor the bias lines carry the loss at 0.47 V. At 0.7356 V the transmission gates are weak at ss_cold, the up drain sits 0.25 to 0.37 V above Vctrl and moves further than Vctrl does, and the loss reached 21% on the fixed pump (173.2 held against 136.1 uA, 4 MHz).

## Attempts

1. Cascodes of the output groups and of the reference units at half width, l kept at 0.3 um: 147.8 against 169.3 uA held at 0.47 V (0.873, from 0.83). Kept.
2. Cascodes at a quarter of the width with l at 0.15 um, the same W/L as attempt 1: the pump's compliance low rose to 0.46 V at ff_hot against 0.35 V, and the mismatch to 11.6% at ss_cold (cp bench). Dropped.
3. The pmos cascodes at a quarter width, l at 0.3 um, reference units matched: 0.885 at 0.47 V, but 0.021 V of compliance margin high at ff_hot (cp bench). Dropped.
4. Switches at the sources' common drain and a cascode to each side, so no switched node sits on Vctrl: 0.955 at 0.47 V, but the idle cascode's source floats between pulses and its gate capacitance is recharged at every turn-on. The cp bench's charge gain fell to 76.6 to 78.5% and each cycle carried about 10 fC of fixed charge. Dropped.
5. The nmos switches three times as wide: 0.858 in place of 0.786 at 0.7356 V, 0.872 against 0.862 at 0.47 V and no change at 1.2 V. Not taken. It raises the gain only at mid-rail, where the highest bandwidths at ss_cold lie (3.90 MHz at 0.852 V), while the least-Kvco point at 0.462 V keeps its gain, so the spread between the two ends widens. It was not run as a model bench.
6. 1 pF of C2: half the loss at 0.47 V (150.5 against 137.7 uA), but by a hand estimate it lowers the loop's third pole from about 5 to under 4 MHz, which raises the peaking. Not run as a model bench and not taken.
7. Pump sources 15% wider on attempt 1 (scratch model benches at ss_cold, ss and ff): ss_cold 2.019 to 3.882 MHz, peaking 0.887 dB. Sources 21% wider with R 5% lower: 2.022 to 3.936 MHz, peaking 0.865 dB. The first was taken for its margin under 4 MHz.

## Fix

- Pump: attempt 1 and attempt 7, so code 2 gives 214 uA at tt (cp bench). The structure, the switches, R and C1 are unchanged.
- Model bench: the PFD and pump's gain is measured with fb's phase moving 5 ps at 4 MHz on the loop's Vctrl node, at vdd/2 on the central band for the model's pump and at the lock points of least and highest Kvco, and interpolated in Vctrl between them for every other lock point. The rows own_loop_bandwidth_least_kvco and own_loop_peaking_least_kvco hold the least-Kvco point. The loop bench takes its pump gain the same way at its lock point.

## Result

Signoff sim runs of 46d99a0 (model, loop and spur benches, schematics with the extracted DILFD):

| Figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Gain over DC current at vdd/2, least-Kvco and highest-Kvco points | 0.921, 0.933, 0.880 | 0.915, 0.872, 0.922 | 0.947, 0.957, 0.917 | 0.990, 0.906, 0.639 | 0.924, 0.867, 0.911 |
| Bandwidth over 32 references (MHz) | 2.966 to 3.355 | 2.893 to 3.640 | 2.873 to 3.472 | 2.033 to 3.901 | 2.281 to 3.187 |
| Most peaking (dB) | 0.824 | 0.657 | 0.850 | 0.891 | 0.626 |
| Least-Kvco point, bandwidth and peaking (MHz, dB) | 3.038, 0.460 | 2.893, 0.506 | 2.873, 0.592 | 2.033, 0.823 | 2.281, 0.589 |
| Highest-Kvco point, bandwidth and peaking (MHz, dB) | 3.247, 0.606 | 3.640, 0.564 | 3.436, 0.706 | 2.735, 0.631 | 3.187, 0.519 |
| model_error_pct, loop bench (%) | 5.22 | 4.54 | 7.47 | | |
| Reference spur (dBc) | -91.01 | -104.4 | -98.96 | -77.73 | -76.07 |

The margins stay thin at ss_cold: 2.033 MHz at the least-Kvco point and 3.901 MHz at 156.048 MHz (band 1, 0.852 V), where the gain is interpolated close to the vdd/2 point's 0.990. Between the measured points the gain is an interpolation, and the measured points span 0.64 to 0.99 of the DC current, so a lock point far from all three carries that uncertainty. model_error_pct fell from 15.2 to 17.8% to 4.5 to 7.5%, because the model's pump now has the gain the settling run sees. The jitter estimate at ss_cold is 1.207 ps against the 1.2 ps stretch row (0.415 ps at ss).
