# fescue-txclk

fescue-txclk is a 4.8 to 5.0 GHz integer-N transmit clock for a 10 Gb/s serializer on SKY130. It multiplies a 150 to 156.25 MHz reference by 32 and drives a duty-corrected CML clock into the serializer's final 2:1 stage, from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. Every analog block is a hand-written SPICE subcircuit on the kit's devices, and the DILFD is also drawn in Magic. The first divider is a tracking differential-injection-locking frequency divider (DILFD): its varactor takes the VCO's Vctrl and its bank takes the VCO's band code, so its free-running frequency stays at half the VCO's across bands and corners.

## 1. Block diagram

The signal path is shown below. Coils are pi models with a Q of 10, outside the blocks. Every connection from a tank to a gate is AC-coupled through MIM and biased through res_high_po.

```
 ref_clk ─► refbuf ─┬─► div2 ─► clk_logic ─────────────► txclk_logic ◄── reg_addr, reg_wdata, reg_we
                    │                                     │  sequencer, band search, lock detect,
                    │                                     │  registers, duty SAR ──► reg_rdata, lock
                    │          en, preset, pump_en, band[2:0], icp[1:0], clk_win, chop, dac[5:0]
                    ▼                                     ▼
                   pfd ─up/dn─► cp ─► lpf ─ vctrl ─┬─► vco (coil_vco) ─┬─► outbuf ─► out_p/out_n
                    ▲                  ▲ vpreset   │      │ inj        │    ▲ dac[5:0]   │
                    │  comp, comp_lo ◄─┘ (window)  └──► dilfd (coil_dilfd)  duty_det ◄───┘
                    │   q_hi, q_lo ──► logic              │ 2.4 to 2.5 GHz    └─► comp ─► q_duty ─► logic
                    │                                     ▼
                   fb ◄─ div4 ◄─ tspc_div2 ◄─ cml2cmos ◄─ cml_div2
                    └─► div2 ─► fb2 ─► logic
```

## 2. Results

The table gives every row of the specification and the loop's sign-off rows at the five sign-off corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high), ff (1.89 V, -40 C, resistors and capacitors low), and the two crossings ss_cold (ss devices, 1.71 V, -40 C, passives high) and ff_hot (ff devices, 1.71 V, 125 C, passives low). Each figure comes from the CI run of `.ci/run` on a clean clone of 6764dcf, which ended SIGNOFF PASS for signoff/dilfd.toml and SIGNOFF OPEN for signoff/txclk.toml, whose one open item is own_kvco_mid at ff_hot (240.5 MHz/V against 170 to 230, a project's own row). The PFD, the pump and the model bench's measure of the pump's gain changed after that run, so the rows that depend on them come instead from `signoff sim` runs on the same netlists as a sign-off run: the pfd bench on a9e386b, and the cp, model, loop and spur benches on 46d99a0. Each figure is from the schematic, from the DILFD's extracted layout with the other blocks as schematics, or from the model fitted to those netlists at that corner, as the last column says. The DILFD is the one block drawn, so every bench that holds it simulates its extracted layout. The transistor loop's rows hold at tt, ss and ff, the jitter rows at both slow corners and power at tt. The datasheet gives the project's own rows and the supporting figures.

| Row | Limit | tt | ss | ff | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|---|---|
| Lowest output frequency (GHz) | <= 4.8 | 4.391 | 4.208 | 4.613 | 4.184 | 4.653 | vco_tune, schematic |
| Highest output frequency (GHz) | >= 5.0 | 5.420 | 5.223 | 5.590 | 5.200 | 5.668 | vco_tune, schematic |
| Worst band overlap, share of a step (%) | >= 20 | 90.2 | 63.6 | 89.3 | 73.4 | 83.3 | vco_tune, schematic |
| DILFD lowest divided input, tracking (GHz) | <= 4.7 | 4.426 | 4.230 | 4.658 | 4.212 | 4.687 | dilfd_track, extracted DILFD |
| DILFD highest divided input, tracking (GHz) | >= 5.1 | 5.498 | 5.282 | 5.703 | 5.244 | 5.761 | dilfd_track, extracted DILFD |
| DILFD alone, least locking range (%) | >= 3 | 10 | 4 | 15 | | | dilfd_lock, extracted DILFD |
| Loop bandwidth over 32 references (MHz) | 2 to 4 | 2.97 to 3.36 | 2.89 to 3.64 | 2.87 to 3.47 | 2.03 to 3.90 | 2.28 to 3.19 | model |
| Loop peaking, worst (dB) | <= 1 | 0.824 | 0.657 | 0.850 | 0.891 | 0.626 | model |
| Loop bandwidth and peaking at the lock point of highest Kvco (MHz, dB) | 2 to 4, <= 1 (own rows) | 3.25, 0.61 | 3.64, 0.56 | 3.44, 0.71 | 2.73, 0.63 | 3.19, 0.52 | model |
| Loop bandwidth and peaking at the lock point of least Kvco (MHz, dB) | 2 to 4, <= 1 (own rows) | 3.04, 0.46 | 2.89, 0.51 | 2.87, 0.59 | 2.03, 0.82 | 2.28, 0.59 | model |
| Lock time from reset, worst (us) | <= 15 | 7.44 | 9.37 | 7.05 | 11.45 | 7.05 | model |
| Vctrl margin to the pump's compliance (mV) | >= 50 | 299 | 218 | 318 | 292 | 227 | model |
| Integrated jitter, 10 kHz to 20 MHz, estimate (ps) | <= 1.5, stretch 1.2 | | 0.415 | | 1.207 (stretch missed) | | model and noise budget |
| Reference spur (dBc) | <= -42, stretch -45 | -91.0 | -104.4 | -99.0 | -77.7 | -76.1 | spur, extracted DILFD |
| Duty cycle after trim, at the corner (%) | 48 to 52 | 49.98 | 49.99 | 49.98 | 49.99 | 49.95 | duty, schematic |
| Duty cycle after trim, 10 mismatch samples at tt (%) | 48 to 52 | 49.70 to 50.06 | | | | | duty, schematic |
| Supply power in lock, logic excluded (mW) | <= 36 at tt | 25.27 | | | | | loop, ten-cycle run, extracted DILFD |
| Settled phase error, peak to peak (ps) | <= 5 | 0.049 | 0.168 | 0.027 | | | loop, settling run, extracted DILFD |
| Phase error at the start of the settling run (ps) | >= 500 | 540.9 | 540.7 | 541.3 | | | loop, settling run, extracted DILFD |
| Drift of the resting phase before the step (ps a cycle) | <= 0.05 (own row) | 0.0036 | 0.0180 | 0.0021 | | | loop, settling run, extracted DILFD |
| VCO cycles per reference cycle | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | | | loop, ten-cycle runs, extracted DILFD |
| Sign of the Vctrl correction | +1 | +1 | +1 | +1 | | | loop, ten-cycle runs, extracted DILFD |
| Model against the settling run, phase step (%) | <= 20 | 5.22 | 4.54 | 7.47 | | | loop, settling run and model |
| Logic bench failures, cases | 0, at least 4 | 0, 22 | | | | | logic, RTL and model |
| Outputs unknown after reset | 0 | 0 | | | | | logic, RTL in Icarus |
| Flow violations | 0 | 0 | | | | | flow, routed layout |
| Worst setup or hold slack, slow and fast Liberty, 5% derate (ns) | >= 0 | 0.310 (slow), 0.113 (fast) | | | | | flow, routed layout |

The closed loop is checked on transistors by the loop bench in two runs, because a settling run with every block on transistors would take many CPU hours a corner. The settling run keeps the reference receiver, PFD, pump, filter, preset, bias and both varactor networks on transistors, with the VCO and divider chain replaced by a phase integrator fitted at that corner and driven from the VCO's tuning node. It starts at the lock Vctrl that the model finds at that corner, less the charge that the pull-in from a phase error adds to C1, with fb about 540 ps late. ngspice runs it in pipe mode, and the bench stops it every five reference cycles, goes on until three successive ten-cycle windows drift by less than 0.05 ps a cycle, and then moves the reference 200 ps later in the same run. It is solved at a truncation tolerance of 1, because ngspice's default let the pump's short pulses carry charge errors that gave the loop false resting points. Beside it, the ten-cycle runs place every block of txclk_top on transistors from the model's resting phase, with fb 100 ps later and then 100 ps earlier, and count the divide ratio and the sign of the correction. The model, with the logic RTL and parameters fitted to block runs at the same corner, takes the same step, and model_error_pct is the largest difference between the two responses over 450 ns, as a percentage of the step. Cold start, calibration and the sweep over 32 reference frequencies run on the model alone (model bench).

The model's pump takes the PFD and pump's charge per unit of phase as the loop sees it: fb's phase moves 5 ps at 4 MHz while the detector and pump drive the transistor filter and the rest of Vctrl's measured load, because Vctrl moves during each pulse and the pump's steered drains take part of the net charge to follow it. It is measured at vdd/2 and at the lock points of least and highest Kvco, where it is 0.64 to 0.99 times the DC current, and interpolated in Vctrl between them.

The pending list, which CI prints, holds own_kvco_mid at ff_hot, the jitter's stretch row at ss_cold (1.207 ps against 1.2, a row that gates nothing) and the parts not built yet (the regulator, the ripple and input-margin benches, the stress figure, the window sweep, the drift case, the logic's second window check and reference watch, the reference path's noise and the loop bench at ss_cold). The sign-off of both configurations, every fault included, took 82.5 CPU minutes and 14.6 minutes of wall time on 8 cores in the CI run of af763e8, against 200 and 40.

`make plots` makes seven plots from the folder of one sign-off run (`RUN`, build/signoff/txclk by default), with no simulation of its own: doc/dilfd_layout.png (the drawn DILFD), doc/vco_tuning_tt.png (the vco_tune bench's points in the 8 bands at tt, schematic), doc/lock_transient_tt.png (the loop bench's settling run and phase step at tt), doc/model_lock_tt.png (lock from reset of the model with the RTL at tt, 150 MHz reference), doc/phase_noise_ss.png and doc/phase_noise_ss_cold.png (output phase noise by source at both slow corners, estimates from the model bench's noise budget) and doc/duty_trim.png (duty before and after trim in every duty run). The committed plots come from the CI run of af763e8; those that do not depend on the pump (layout, tuning curves, duty) came out the same as from the CI run of 6764dcf.

## 3. Tools and commands

The project needs ngspice 45 with the SKY130 kit under `$PDK_ROOT` (default /opt/pdk), Python 3 with the packages in requirements.txt, Icarus Verilog, Verilator and Yosys for the logic, Magic, netgen and KLayout for the layout, OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's layout, GNU make, and `signoff`, the sign-off command installed on this machine. `signoff run signoff/txclk.toml` and `signoff run signoff/dilfd.toml` (the drawn DILFD alone) are the project's sign-off. The last line of each is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is listed in signoff/pending.

signoff/pending holds two kinds of row. A row whose key has colons (for example `txclk:spec:own_kvco_mid`) is an item that signoff judges and that still fails, and with one of those the verdict is `SIGNOFF OPEN`. A row whose key has no colon (for example `vreg`, a block not built yet) is the project's own item. signoff does not judge it, so `SIGNOFF PASS` can stand while such a row is listed, and the row is still open. The sign-off's own time is such an item too: the whole sign-off of both configurations, faults included, must take at most 200 CPU minutes and 40 minutes of wall time on 8 cores. signoff does not judge it, .ci/run prints it, and it stands in the pending list as `signoff_wall` whenever a CI run misses it.

On a fresh machine, these two commands do all the set-up. The first passes the tests in about half a minute, and the second runs the main job, the closed loop at the typical corner:

```
make test
make loop
```

`make loop` draws and extracts the DILFD (`make layout`, a few seconds), then runs the loop bench at tt, every block on transistors in the ten-cycle runs, and prints its figures. It runs up to two single-threaded ngspice processes at once. On a fresh clone of af763e8 with an empty HOME, `make test` took 24 s and `make loop` 2.6 minutes of wall time (4.3 CPU minutes), and the loop bench printed the same row figures as the CI run of that commit. layout/merge.py sorts and renumbers the extracted elements, so two extractions of the layout give the same netlist.

The other targets are listed below. Each bench target takes `CORNER=` one of tt, ss, ff, ss_cold and ff_hot (tt by default), and stops with a message naming the five for any other value. `make layout` stops with a message naming PDK_ROOT when the kit is not found there, and removes the GDS and the extracted netlist together before it draws again.

| Target | Runs |
|---|---|
| `make layout` | The DILFD's layout script in Magic, build/layout/dilfd.gds, and its extracted netlist |
| `make model` | The model with the logic RTL over 32 reference frequencies, with the noise budget at ss and ss_cold; at the other corners it ends with the jitter rows reported as not measured, because those rows hold at the two slow corners only |
| `make logic` | The logic bench, reset test, lint and synthesis (no corner) |
| `make flow` | The logic through OpenROAD-flow-scripts on sky130hd, with violations and slack at the slow and fast corners (no corner) |
| `make spur` | The reference spur bench |
| `make blocks` | Every block bench |
| `make signoff` | The transmit clock's sign-off, `signoff run signoff/txclk.toml` |
| `make plots` | The plots named in section 2, from a sign-off run's folder (`RUN=build/signoff/txclk` by default); it stops naming whatever file the folder lacks, and the layout plot needs a Python with the klayout module (`PYTHON_EXE`, /opt/eda/bin/python by default) |

CI runs .ci/run, which installs what it uses, runs `make test`, draws the DILFD with `make layout`, then runs `signoff run signoff/txclk.toml` and, from the start of its fault check, `signoff run signoff/dilfd.toml`, and prints signoff/pending, both verdicts and the CPU and wall time of the two. The last CI run on a clean clone (af763e8) ended SIGNOFF PASS for the DILFD and SIGNOFF OPEN for the transmit clock, with own_kvco_mid at ff_hot as its one open item, after 82.5 CPU minutes and 14.6 minutes of wall time on 8 cores, against 200 and 40, and reproduced every figure that the table takes from the signoff sim runs of 46d99a0.

## 4. Documents

The documents are listed below.

| Document | Contents |
|---|---|
| doc/datasheet.rst | Description, blocks, logic, registers and its routed implementation, results at every corner, loop dynamics, lock, jitter, spur, model, logic bench, open items, benches, duty after trim |
| doc/design_review.rst | Findings of the design review, each with its fix and the test or run that covers it |
| doc/crossings.rst | Block rows with typical devices and the passives at either end, run once outside CI |
| doc/failures/ | A short note for each design failure met, with its cause and fix |
