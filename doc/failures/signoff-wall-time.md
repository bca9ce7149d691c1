# Sign-off over its 40 minutes of wall time

The whole sign-off must finish within 40 minutes on 8 cores. Three CI runs on clean clones are recorded, each with every fault.

| Run | Layout | DILFD configuration | CPU minutes | Wall minutes |
|---|---|---|---|---|
| 5b192e6 | DILFD as a schematic | none | 163.6 | 41.7, with two or three other single-core simulations on the machine |
| c890edf | DILFD drawn, fingers merged | beside the transmit clock from the start | 216.5 | 47.4 |
| 60141dd | DILFD drawn, fingers merged | from the transmit clock's fault check | 195.1 | 41.4, machine otherwise idle |
| d16f579 | as 60141dd, with the duty and flow benches, the FM transfer and the settling run at trtol 1 | from the transmit clock's fault check | 220.0 | 48.6, machine otherwise idle |
| 6764dcf | at five corners, with the settling run stopped at rest, the ten-cycle runs beside it and the shortened block, model, spur, duty and DILFD benches | from the transmit clock's fault check | 179.9 | 30.7, with one light plotting job on the machine |

In the second run the two configurations ran side by side from the start, 16 simulations on 8 cores for the first 7 minutes. Every run then took about half as long again in CPU time as on a quiet machine (dilfd_free at tt: 43 s against 27 s), so the CPU total went over 200 minutes and the loop benches started later. The third run starts the DILFD's configuration only when the transmit clock's run reaches its fault check, where three model benches, three dilfd_free runs and the logic bench leave most cores idle. That brought the CPU total under 200 minutes and the wall time down by 6 minutes.

The remaining wall time is two chains in series. The transmit clock's rows end when the last loop bench ends (29.5 minutes, the loop bench starting 5 to 6 minutes in, behind the benches of the rows listed before it). The fault check then waits on the model bench at ss under the filter fault, whose noise budget runs a kick-free and a kicked transient of 48 kicks in series (11.9 minutes). Shortening either by the missing 1.4 minutes needs a shorter loop settling run or a shorter noise transient, and neither has been tried yet.

The run of d16f579 added the duty bench (13 runs), the flow bench (214 CPU s), the FM transfer's tank runs in the model bench, and a settling run solved at a truncation tolerance of 1, which the loop's settling at ff needed to come out right (see the note on the detector charge in the settling run). The loop bench took 32, 27 and 34 CPU minutes at tt, ss and ff, of which the settling runs took 1487, 1175 and 1575 s. The model bench took 294, 577 and 403 s, 21 CPU minutes, and the filter fault reran it for 19 more. The transmit clock's rows ended after 42.1 minutes, with the loop benches starting 8.3 minutes in, behind the duty bench's 13 runs, and the fault check took 6.5 minutes, because the noise budget's 24 kicks took its model bench at ss down to 504 s.

Neither limit is met, and the loop bench's settling run alone is 20 to 26 CPU minutes a corner. What would bring both under is not built yet: a settling run that stops once the loop has come to rest and then applies the step in the same run (ngspice can stop on a condition and resume with a changed source), ten-cycle runs started beside the settling run from the model's resting phase, and the tracking pair and stopped VCO taken out of the dilfd_track and dilfd_lock runs that do not use them.

## Five corners

The CI run of 6764dcf ran both configurations at five corners, the four faults included, and met both limits with 179.9 CPU minutes and 30.7 minutes of wall time. The transmit clock's rows took 1166 s of wall time and its fault check 676 s, and the DILFD's configuration ran within that fault check. The loop bench took 722.5, 701.2 and 796.8 CPU seconds (12.0, 11.7 and 13.3 minutes) at tt, ss and ff, against 32, 27 and 34 CPU minutes in the run of d16f579, and its settling run 315.7, 309.8 and 342.4 s against 1487, 1175 and 1575 s. The model bench took 214.2 to 460.0 CPU seconds a corner, 26.1 minutes over the five, with the noise budget at ss and ss_cold only, and the filter fault reran it for 27.9 more. The deck benches print no CPU time in the sign-off.
