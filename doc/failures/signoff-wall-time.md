# Sign-off over its 40 minutes of wall time

The whole sign-off must finish within 40 minutes on 8 cores. Every CI run on a clean clone is recorded below, each with every fault.

| Run | Layout | DILFD configuration | CPU minutes | Wall minutes |
|---|---|---|---|---|
| 5b192e6 | DILFD as a schematic | none | 163.6 | 41.7, with two or three other single-core simulations on the machine |
| c890edf | DILFD drawn, fingers merged | beside the transmit clock from the start | 216.5 | 47.4 |
| 60141dd | DILFD drawn, fingers merged | from the transmit clock's fault check | 195.1 | 41.4, machine otherwise idle |
| d16f579 | as 60141dd, with the duty and flow benches, the FM transfer and the settling run at trtol 1 | from the transmit clock's fault check | 220.0 | 48.6, machine otherwise idle |
| 6764dcf | five corners, settling run stopped at rest, shortened block, DILFD, model, spur and duty benches | from the transmit clock's fault check | 179.9 | 30.7, one light plotting job beside it |
| 7bbe660 | new PFD and pump drive, near-lock gain runs in the model bench | from the transmit clock's fault check | 190.8 | 31.1, the machine's other load not recorded |
| af763e8 | pump gain measured with the phase moving on the loop's Vctrl node | from the transmit clock's fault check | 82.5 | 14.6, machine otherwise idle |

In the second run the two configurations ran side by side from the start, 16 simulations on 8 cores for the first 7 minutes. Every run then took about half as long again in CPU time as on a quiet machine (dilfd_free at tt: 43 s against 27 s), so the CPU total went over 200 minutes and the loop benches started later. The third run starts the DILFD's configuration only when the transmit clock's run reaches its fault check, where three model benches, three dilfd_free runs and the logic bench leave most cores idle. That brought the CPU total under 200 minutes and the wall time down by 6 minutes.

The remaining wall time is two chains in series. The transmit clock's rows end when the last loop bench ends (29.5 minutes, the loop bench starting 5 to 6 minutes in, behind the benches of the rows listed before it). The fault check then waits on the model bench at ss under the filter fault, whose noise budget runs a kick-free and a kicked transient of 48 kicks in series (11.9 minutes). Shortening either by the missing 1.4 minutes needs a shorter loop settling run or a shorter noise transient, and neither has been tried yet.

The run of d16f579 added the duty bench (13 runs), the flow bench (214 CPU s), the FM transfer's tank runs in the model bench, and a settling run solved at a truncation tolerance of 1, which the loop's settling at ff needed to come out right (see the note on the detector charge in the settling run). The loop bench took 32, 27 and 34 CPU minutes at tt, ss and ff, of which the settling runs took 1487, 1175 and 1575 s. The model bench took 294, 577 and 403 s, 21 CPU minutes, and the filter fault reran it for 19 more. The transmit clock's rows ended after 42.1 minutes, with the loop benches starting 8.3 minutes in, behind the duty bench's 13 runs, and the fault check took 6.5 minutes, because the noise budget's 24 kicks took its model bench at ss down to 504 s.

At d16f579 neither limit was met, and the loop bench's settling run alone was 20 to 26 CPU minutes a corner.

The run of 6764dcf holds five corners and meets both limits: 179.9 CPU minutes against 200, and 30.7 minutes of wall time against 40, but not the aim of 170 CPU minutes and 30 minutes that leaves room for the benches still to come. The transmit clock's rows took 19.4 minutes and its fault check 11.3 minutes, within which the DILFD's configuration ran. The cuts that brought it there are recorded in the notes on each bench:

- The loop bench's settling run starts at the model's lock, stops once it rests and takes the step in the same run, and its ten-cycle runs start beside it. The bench took 12.0, 11.7 and 13.3 CPU minutes at tt, ss and ff, against 32, 27 and 34 at d16f579, and its settling run 315.7, 309.8 and 342.4 CPU s against 1487, 1175 and 1575 s (loop bench over its CPU budget).
- The stopped tanks left dilfd_track and dilfd_lock. dilfd_track took 172 to 181 CPU s a corner (DILFD benches paying for tanks they had stopped).
- The model bench's tank runs start from their settled swing and share one ngspice session a band. It took 214 to 248 CPU s at tt, ff and ff_hot, and 426 and 460 s with the noise budget at ss and ss_cold (model bench over its CPU budget).
- The block decks, the duty bench and the spur bench were shortened without dropping a figure (block benches over their CPU budget, duty bench: a run over its CPU minute, spur bench over its CPU budget).

The largest item left is the filter fault, which reruns the model bench at all five corners and took 27.9 CPU minutes, 9.3 of them in the noise budget at ss and ss_cold. The locked jitter rows read the model bench's figure, so the noise budget cannot leave that bench for one of its own. The fault check's wall time is set by the model bench at ss_cold under that fault (474 CPU s).

The run of af763e8 took less than half the CPU time of the two before it, although its model bench runs three pump-gain transients a corner that those did not. The machine's load, and not the design, makes most of that difference: dilfd_track, whose circuit has not changed since 6764dcf, took 68 to 74 CPU s a corner against 172 to 181 s in that run, and the loop bench's ten-cycle runs took 83 to 94 s against 248 to 279 s in the signoff sim runs of a9e386b. Figures of CPU time are therefore compared within one run.
