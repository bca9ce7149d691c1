# Detector and pump: 1.35 to 1.7 times the DC current per picosecond near lock

Once the model bench measured the PFD and pump's charge per cycle at 10 ps offsets about their resting phase, at trim code 2 with Vctrl held, the charge moved by 1.35 to 1.69 times the pump's static current per picosecond of offset (1.58, 1.64 and 1.35 at 0.45, 0.855 and 1.26 V at ss_cold). With that gain the loop's bandwidth over the 32 references reached 5.83 MHz and its peaking 1.49 dB at ss_cold, and 5.51 MHz and 1.33 dB at the lock point of highest Kvco (model bench on ddb7086, schematic with the extracted DILFD). The model had taken the static current, which the 200 ps step of the loop bench averages to, so the settling run and the model agreed there.

## Cause

Scratch runs of the same deck at ss_cold, vdd/2 and code 2, with probes of the widths at mid-supply, split the excess into three parts.

| Part | Figure near rest | Cause |
|---|---|---|
| PFD | up-dn width difference moves 1.10 to 1.16 ps per ps | the flops' outputs had not reached the rail before the clear, and the later pulse peaked lower (1.60 to 1.68 V on 1.71 V) |
| Switch driver | its true output's width moves 1.4 to 1.8 ps per ps of input width | the pass-gate path's nodes did not settle within a 180 ps pulse, and its first stage read a peak that moved |
| Shared enable | up and dn drivers' widths moved 1.07 to 1.20 ps per ps once the two parts above were fixed | both drivers' pass gates hung on one minimum inverter's pump_enb, so each pulse's edges kicked the other's gate drive |

The bench itself carried a fourth error. At a 10 ps step and the default reltol, a 10 ps slope was off by 10 to 20%, while reltol of 1e-4 at the same step stays within 0.03 of a 2 ps step.

## Attempts

1. Cross-coupled inverters on the driver's outputs (1/2 um and 1.5/3 um): 1.67 and 1.78 against 1.68 before (10 ps step, default reltol).
2. The driver's last pfets widened to 9 um: 2.30, worse, because the pass-gate path's pulse shrank further (same settings).
3. A four-stage driver from one buffered node, with a pass gate in the complement path: pulses under 180 ps at ss_cold did not get through.
4. A constant offset current to move the resting phase to 100 ps was weighed and left, because the PFD's width difference itself moves by up to 1.32 ps per ps between 100 and 200 ps, where the later edge meets the clear.

## Fix

- PFD: a clocked inverter drives the slave node, the clear nfet sits at the output end of the slave nand, and three output stages inside the reset loop bring up and dn to the rail before the clear, with the nand sensing the outputs. The width difference moves 0.99 to 1.06 ps per ps over -30 to +60 ps at the five corners, and the reset pulse is 107.9 to 182.6 ps.
- Driver: stages at a fan-out near two, a nand pull-up as strong as its pull-down, and an enable buffer in each driver.
- Loop gain: the pump's output sources 6% narrower than the reference's, for the remaining 1 to 11% of near-lock excess.

## Result

The model bench on a9e386b (signoff sim, schematics with the extracted DILFD) gives the figures below.

| Figure | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Near-lock gain over DC current, 0.45 V, vdd/2, vdd - 0.45 V | 1.027, 1.090, 1.027 | 1.012, 1.088, 1.101 | 1.067, 1.106, 0.951 | 1.026, 1.049, 1.037 | 1.013, 1.073, 1.021 |
| Bandwidth over 32 references (MHz) | 3.013 to 3.490 | 3.072 to 3.810 | 2.697 to 3.572 | 2.007 to 3.788 | 2.410 to 3.287 |
| Most peaking (dB) | 0.842 | 0.682 | 0.861 | 0.966 | 0.623 |
| Bandwidth and peaking at the lock point of highest Kvco (MHz, dB) | 3.417, 0.630 | 3.925, 0.640 | 3.532, 0.714 | 3.867, 0.864 | 3.371, 0.515 |

The margins left are thin: 2.007 MHz at ss_cold, at the lock point of least Kvco, and 3.925 MHz at ss, at the lock point of highest Kvco, where the near-lock gain is 1.13 times the DC current. The jitter at ss_cold, taken at the first of these points, is 1.218 ps against the 1.2 ps stretch row, which it met (1.182 ps) when the pump was 6% stronger and the model took its DC current.

The loop bench's model_error_pct rose from 2.9 to 4.4% to 15.2 to 17.8% at tt, ss and ff (loop bench, same commit), because the model now takes the near-lock gain and the 200 ps step spends most of its time at offsets where the ten-cycle runs read 14 to 26% less charge per picosecond than the DC current.

The spur bench's held start had to settle for nine cycles in place of four: the new PFD's DC state steers the pump's up current into the dump node, and at ss the follower took about 35 ns to slew it back, which left the probes unsettled.
