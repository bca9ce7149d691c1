# Settling run resting in its filter's slow tail

In the CI run of d16f579 the settling run of the loop bench rested at 29.2 ps at tt, still falling by 0.2 ps a cycle, and at -19.3 ps at ss, where the spur bench placed the same pump at -1.84 ps. Its step overshoot at tt was 5.2 ps against the model's 11.9 ps. Three causes were measured, all in the loop bench.

## 1. The filter's slow pole

The loop is a type-II loop whose damping is near 2, so one closed-loop pole sits close to the filter's zero. A linear replay of the loop with the values fitted at tt (198 uA, 12.6 kohm, 110 pF, 1.85 pF of Vctrl load, 203 MHz/V) puts it at a time constant of 1.32 us, against 47 ns for the fast pair. Any start offset leaves part of itself on that pole. The pull-in from a late fb pumps charge into C1, and C1 then bleeds it back through R, which the detector can supply only with fb early.

A scratch settling run at tt (run tail500, C1 and Vctrl at the lock of 1.0815 V, fb 520 ps late, 2 us) shows it directly. The pull-in left C1 8.8 mV above lock at 0.2 us, and C1 then fell to 2.4 mV above it at 1.9 us, a time constant of 1.31 us. The phase error followed the current that C1 drew through R, as the table shows.

| Time (us) | Phase error (ps) | C1 above lock (mV) | Pump charge a cycle (fC) |
|---|---|---|---|
| 0.26 | -36.3 | 8.5 | -5.24 |
| 0.52 | -27.2 | 6.9 | -3.54 |
| 0.92 | -18.7 | 5.1 | -2.57 |
| 1.31 | -17.1 | 3.8 | -1.91 |
| 1.83 | -15.8 | 2.6 | -1.41 |

The run of d16f579 started from the preset, 190 mV below lock at tt, so C1 was still charging when the step came, and fb was late. At ss the preset lay within a few millivolts of lock, and the 800 ps start left C1 above lock, so fb was early. The spur bench starts with C1 at its held lock and fb at its probed resting phase, so it carries no tail. The tail also explains the small overshoot at tt, because the phase was still falling by 0.2 ps a cycle through the step window.

The tail does not decay smoothly in the settling run. Solved with the bench's 50 ps cap, the pump's charge per cycle still carries errors of up to 1.6 fC against a 10 ps cap at the same offset (a held sweep at tt, Vctrl at 1.0815 V: 4.76 against 3.18 fC at -20 ps), so its gain varies from 0.12 to 0.43 fC/ps over 10 ps steps. The phase error therefore stalls for 20 to 30 cycles where the gain is high and moves at up to 0.4 ps a cycle where it is low. A drift under 0.05 ps a cycle over one or two windows of ten cycles was met during such a stall in the bench run h-loop-tt1 (two windows, rest found after 100 cycles at -26.2 ps, with C1 6.4 mV above lock), and the phase moved by 7 ps soon after. The bench now asks for three successive windows of ten cycles under the limit. In the run h-loop-tt2 that held after 195 cycles, at -20.2 ps with C1 4.0 mV above lock.

## 2. The fb receiver's delay on its first cycle

The phase error of the settling run is taken between the sources and referred to the detector by each receiver's delay, measured alone. The loop bench measured the fb receiver on the first rising crossing of a sine that started partway up from its operating point, and got 555.4 ps at tt and 716.7 ps at ss. On the second crossing, after a whole cycle of the sine as in the settling run, the same deck gives 566.3 ps at tt (as the spur bench measures it) and 728.4 ps at ss. Every phase error of the settling run was 10.8 ps (tt) and 11.7 ps (ss) too early. The bench now takes both receivers on the second cycle.

## 3. The pump's resting phase

With Vctrl held at 1.0815 V at tt and fb moved in 10 ps steps, the pump's charge a cycle is zero at +2.2 ps (10 ps cap, truncation tolerance 1), +2.0 ps (the settling run's 50 ps cap) and +4.0 ps (the spur bench's 100 ps cap and reltol of 1e-5), all referred to the fb receiver's second-cycle delay. The spur bench at tt on the same tree (run h-loop-spur-tt) rests at +0.94 ps from its probes and -0.77 ps free, at its own lock Vctrl of 1.1191 V.

## Fix

The settling run now starts at the model's resting Vctrl, with C1 and Vctrl there and fb 540 ps late, and checks for rest every five cycles after the first 40. It takes the reference step in the same run once three successive windows of ten cycles drift by less than 0.05 ps a cycle (rest_drift_ps_per_cycle is the last of them).

This start still excites the slow pole, because the pull-in charges C1 by about 10 mV whatever C1 starts at, so the rest that the bench finds lies 10 to 20 ps from the pump's resting phase and moves by about 0.03 ps a cycle. A start with C1 and Vctrl 9.86 mV below the model's lock at tt, the charge that the linear replay gives for a 540 ps pull-in, leaves the slow pole almost unexcited. A scratch settling run from there (run cancel, tt, 0.8 us) fell from 540 ps to -18 ps at 0.26 us and then rested at -10.6 ps in the old fb delay (about +0.2 ps in the corrected one), with a drift of 0.026 ps a cycle at 0.59 us and 0.0006 ps a cycle at 0.79 us, and C1 0.15 mV above lock. It would reach rest in about 90 cycles in place of 195 and put the loop bench's rest within about 2 ps of the held pump's. It is not built, because the settling run is to start with C1 at the model's lock.
