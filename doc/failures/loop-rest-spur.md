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

The run of d16f579 started from the preset, 190 mV below lock at tt, so C1 was still charging when the step came, and fb was late. At ss the preset lies 28 mV above lock (fits of run h-loop-ss1), and the 800 ps pull-in added about 10 mV more, so fb was early. The spur bench starts with C1 at its held lock and fb at its probed resting phase, so it carries no tail. The tail also explains the small overshoot at tt, because the phase was still falling by 0.2 ps a cycle through the step window.

The tail does not decay smoothly in the settling run. Solved with the bench's 50 ps cap, the pump's charge per cycle still carries errors of up to 1.6 fC against a 10 ps cap at the same offset (a held sweep at tt, Vctrl at 1.0815 V: 4.76 against 3.18 fC at -20 ps), so its gain varies from 0.12 to 0.43 fC/ps over 10 ps steps. The phase error therefore stalls for 20 to 30 cycles where the gain is high and moves at up to 0.4 ps a cycle where it is low. A drift under 0.05 ps a cycle over one or two windows of ten cycles was met during such a stall in the bench run h-loop-tt1 (two windows, rest found after 100 cycles at -26.2 ps, with C1 6.4 mV above lock), and the phase moved by 7 ps soon after. The bench now asks for three successive windows of ten cycles under the limit. In the run h-loop-tt2 that held after 195 cycles, at -20.2 ps with C1 4.0 mV above lock.

## 2. The fb receiver's delay on its first cycle

The phase error of the settling run is taken between the sources and referred to the detector by each receiver's delay, measured alone. The loop bench measured the fb receiver on the first rising crossing of a sine that started partway up from its operating point, and got 555.4 ps at tt and 716.7 ps at ss. On the second crossing, after a whole cycle of the sine as in the settling run, the same deck gives 566.3 ps at tt (as the spur bench measures it) and 728.4 ps at ss. Every phase error of the settling run was 10.8 ps (tt) and 11.7 ps (ss) too early. The bench now takes both receivers on the second cycle.

## 3. The pump's resting phase

With Vctrl held at 1.0815 V at tt and fb moved in 10 ps steps, the pump's charge a cycle is zero at +2.2 ps (10 ps cap, truncation tolerance 1), +2.0 ps (the settling run's 50 ps cap) and +4.0 ps (the spur bench's 100 ps cap and reltol of 1e-5), all referred to the fb receiver's second-cycle delay. The spur bench at tt on the same tree (run h-loop-spur-tt) rests at +0.94 ps from its probes and -0.77 ps free, at its own lock Vctrl of 1.1191 V. Near its resting phase the held pump gives 0.27 fC/ps (10 ps cap), 1.37 times its DC gain of 0.198 fC/ps, as the pump's own bench also finds (Charge pump: charge gain above 110% near zero offset). The model takes the DC gain.

## Fix

The settling run now starts from the model's resting Vctrl on the lock band with fb 540 ps late, and with C1 and Vctrl both placed below that Vctrl by the charge that the pull-in will add (start_offset_mv). The offset is the start that leaves the slowest pole of the linear loop unexcited, with the pump, filter, Vctrl network and VCO gain fitted at that corner. The run checks for rest every five cycles after the first 40, and takes the reference step in the same run once three successive windows of ten cycles each drift by less than 0.05 ps a cycle. rest_drift_ps_per_cycle is the drift of the last window. Both receivers are now timed on their second cycle.

The bench was first built with C1 and Vctrl at the model's resting Vctrl itself. The pull-in then left C1 4 to 6 mV above lock when the drift first met the limit, and the rest that the bench found lay up to 20 ps from the pump's. The runs of both starts are listed below (schematic with the extracted DILFD). The run h-loop-tt2 was made before the receivers were timed on their second cycle, so its resting phase is 10.8 ps early against the others.

| Start | Corner | Run | Offset (mV) | Rest found after (cycles) | Resting phase (ps) | C1 above the model's lock at rest (mV) | Drift (ps a cycle) |
|---|---|---|---|---|---|---|---|
| model's lock | tt | h-loop-tt2 | 0 | 195 | -20.15 | 4.0 | 0.0144 |
| model's lock | ss | h-loop-ss1 | 0 | 90 | -4.91 | 4.5 | 0.0071 |
| model's lock | ff | h-loop-ff1 | 0 | 320 | 0.21 | 1.8 | 0.0131 |
| offset | tt | h-loop-tt3 | -9.82 | 95 | -0.21 | 0.1 | 0.0010 |
| offset | ss | h-loop-ss3 | -6.31 | 115 | 2.90 | -0.1 | 0.0267 |
| offset | ff | h-loop-ff2 | -14.68 | 100 | 4.78 | 0.1 | 0.0037 |

With the offset the loop bench rests within 1.5 ps of the spur bench's probed phase and within 0.6 ps of its free loop. The spur bench rests at +0.94 ps from its probes and -0.77 ps free at tt (run h-loop-spur-tt), and at +4.33 and +2.67 ps at ss (run h-loop-spur-ss), against -0.21 and +2.90 ps in the loop bench. The two benches lock at Vctrl 38 mV apart at tt and 29 mV apart at ss. The spur bench's lock point comes from two VCO runs whose frequency is not corrected for trap's phase error (0.13% low at 50 steps a cycle, about 31 mV of Vctrl at 203 MHz/V), where the loop bench's fits correct it. The spur bench now corrects it too (Spur bench's lock point read 38 mV above the loop bench's), and in the CI run of 6764dcf the two benches lock at 1.0852 and 1.0889 V at tt.

With the offset the step overshoots are 9.84, 18.58 and 10.27 ps at tt, ss and ff, against the model's 11.86, 14.51 and 13.47 ps, and model_error_pct is 2.90, 3.17 and 4.33%.
