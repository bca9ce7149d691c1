# Sign-off over its 40 minutes of wall time

The whole sign-off must finish within 40 minutes on 8 cores. Three CI runs on clean clones are recorded, each with every fault.

| Run | Layout | DILFD configuration | CPU minutes | Wall minutes |
|---|---|---|---|---|
| 5b192e6 | DILFD as a schematic | none | 163.6 | 41.7, with two or three other single-core simulations on the machine |
| c890edf | DILFD drawn, fingers merged | beside the transmit clock from the start | 216.5 | 47.4 |
| 60141dd | DILFD drawn, fingers merged | from the transmit clock's fault check | 195.1 | 41.4, machine otherwise idle |

In the second run the two configurations ran side by side from the start, 16 simulations on 8 cores for the first 7 minutes. Every run then took about half as long again in CPU time as on a quiet machine (dilfd_free at tt: 43 s against 27 s), so the CPU total went over 200 minutes and the loop benches started later. The third run starts the DILFD's configuration only when the transmit clock's run reaches its fault check, where three model benches, three dilfd_free runs and the logic bench leave most cores idle. That brought the CPU total under 200 minutes and the wall time down by 6 minutes.

The remaining wall time is two chains in series. The transmit clock's rows end when the last loop bench ends (29.5 minutes, the loop bench starting 5 to 6 minutes in, behind the benches of the rows listed before it). The fault check then waits on the model bench at ss under the filter fault, whose noise budget runs a kick-free and a kicked transient of 48 kicks in series (11.9 minutes). Shortening either by the missing 1.4 minutes needs a shorter loop settling run or a shorter noise transient, and neither has been tried yet.
