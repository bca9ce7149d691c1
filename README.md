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

The table gives every row of the specification at the three sign-off corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). Each figure comes from the CI run of `signoff run signoff/txclk.toml` and `signoff run signoff/dilfd.toml` on a clean clone of 60141dd (`signoff sim CONFIG BENCH --corner C` runs the same benches, and section 3 gives how far one figure moved between two runs), on the schematic, on the DILFD's extracted layout with the other blocks as schematics, or from the model fitted to those netlists at that corner, as the last column says. The DILFD is the one block drawn, so every bench that holds it simulates its extracted layout. The datasheet gives the project's own rows and the supporting figures.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest output frequency (GHz) | <= 4.8 | 4.395 | 4.206 | 4.623 | vco_tune, schematic |
| Highest output frequency (GHz) | >= 5.0 | 5.403 | 5.199 | 5.583 | vco_tune, schematic |
| Worst band overlap, share of a step (%) | >= 20 | 74.7 | 50.1 | 74.8 | vco_tune, schematic |
| DILFD lowest divided input, tracking (GHz) | <= 4.7 | 4.430 | 4.228 | 4.668 | dilfd_track, extracted DILFD |
| DILFD highest divided input, tracking (GHz) | >= 5.1 | 5.480 | 5.260 | 5.692 | dilfd_track, extracted DILFD |
| DILFD alone, least locking range (%) | >= 3 | 10 | 4 | 15 | dilfd_lock, extracted DILFD |
| Loop bandwidth over 32 references (MHz) | 2 to 4 | 2.67 to 3.42 | 2.91 to 3.47 | 2.54 to 3.49 | model |
| Loop peaking, worst (dB) | <= 1 | 0.49 | 0.44 | 0.66 | model |
| Lock time from reset, worst (us) | <= 15 | 7.05 | 8.18 | 7.05 | model |
| Vctrl margin to the pump's compliance (mV) | >= 50 | 322 | 187 | 363 | model |
| Integrated jitter, 10 kHz to 20 MHz, estimate (ps) | <= 1.5 at ss, stretch 1.2 | | 0.355 | | model and noise budget |
| Reference spur (dBc) | <= -42, stretch -45 | -86.8 | -87.3 | -92.8 | spur, extracted DILFD |
| Duty cycle after trim, corners and 10 mismatch samples (%) | 48 to 52 | not built | not built | not built | duty |
| Supply power in lock, logic excluded (mW) | <= 36 at tt | 25.14 | | | loop, ten-cycle run, extracted DILFD |
| Settled phase error, peak to peak (ps) | <= 5 | 1.519 | 0.885 | 3.787 | loop, settling run, extracted DILFD |
| Phase error at the start of the settling run (ps) | >= 500 | 818.6 | 800.5 | 807.9 | loop, settling run, extracted DILFD |
| VCO cycles per reference cycle | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | loop, ten-cycle runs, extracted DILFD |
| Sign of the Vctrl correction | +1 | +1 | +1 | +1 | loop, ten-cycle runs, extracted DILFD |
| Model against the settling run, phase step (%) | <= 20 | 7.34 | 6.01 | 9.63 | loop, settling run and model |
| Logic bench failures, cases | 0, at least 4 | 0, 22 | | | logic, RTL and model |
| Outputs unknown after reset | 0 | 0 | | | logic, RTL in Icarus |
| Flow violations, slack at slow and fast Liberty | 0, >= 0 ns | not built | | | flow |

The closed loop is checked on transistors by the loop bench in two runs, because a settling run with every block on transistors would take many CPU hours a corner. The settling run keeps the reference receiver, PFD, pump, filter, preset, bias and both varactor networks on transistors, with the VCO and divider chain replaced by a phase integrator fitted at that corner and driven from the VCO's tuning node. It starts at the preset Vctrl with fb 800 ps late, settles, and then takes a 200 ps reference phase step. The ten-cycle runs place every block of txclk_top on transistors from a started lock, with fb 100 ps later and then 100 ps earlier than where the settling run rests, and count the divide ratio and the sign of the correction. The model, with the logic RTL and parameters fitted to block runs at the same corner, takes the same step, and model_error_pct is the largest difference between the two responses over 450 ns, as a percentage of the step. Cold start, calibration and the sweep over 32 reference frequencies run on the model alone (model bench).

The rows not met and the parts not built are listed in signoff/pending, which CI prints: the duty bench, the logic's OpenROAD flow, the least Vctrl load at ss (own_vctrl_load_min), the largest at ff since the DILFD was drawn (own_vctrl_load_max), the VCO's frequency response behind its varactor bias networks, which the model does not yet carry (fm_transfer), and the sign-off's wall time, 41.4 minutes against 40 (signoff_wall).

`make plots` remakes five plots: doc/dilfd_layout.png (the drawn DILFD), doc/vco_tuning_tt.png (tuning curves of the 8 bands at tt, schematic), doc/lock_transient_tt.png (the loop bench's settling run and phase step at tt, made before the DILFD was drawn), doc/model_lock_tt.png (lock from reset of the model with the RTL at tt, 150 MHz reference) and doc/phase_noise_ss.png (output phase noise by source at ss, an estimate from the model bench's noise budget, made before the DILFD was drawn).

## 3. Tools and commands

The project needs ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, Icarus Verilog, Verilator and Yosys for the logic, Magic, netgen and KLayout for the layout, GNU make, and `signoff`, the sign-off command installed on this machine. `signoff run signoff/txclk.toml` and `signoff run signoff/dilfd.toml` (the drawn DILFD alone) are the project's sign-off. The last line of each is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything still failing is listed in signoff/pending.

On a fresh machine, these two commands do all the set-up. The first runs the main job and the second passes the tests:

```
make loop
make test
```

`make loop` draws and extracts the DILFD (`make layout`, a few seconds), then runs the loop bench at tt, every block on transistors in the ten-cycle runs, and prints its figures. It runs on one core and took 21.4 minutes of wall time on a fresh clone of 60141dd with an empty HOME, alone on the machine. That run gave a settled phase error of 1.191 ps and model_error_pct of 7.16% at tt, against 1.519 ps and 7.34% in the CI run of the same commit. The extracted DILFD netlist holds the same elements in both, in a different order, because Magic writes them in a different order on each extraction, and ngspice's results move slightly with that order. At ff a CI run with the elements sorted gave 5.206 ps against the 5 ps limit, so that row is marginal there (loop_ff_settling in signoff/pending).

The other targets are listed below. Each bench target takes `CORNER=ss` or `CORNER=ff` in place of tt.

| Target | Runs |
|---|---|
| `make layout` | The DILFD's layout script in Magic, build/layout/dilfd.gds, and its extracted netlist |
| `make model` | The model with the logic RTL over 32 reference frequencies, with the noise budget at ss |
| `make logic` | The logic bench, reset test, lint and synthesis (no corner) |
| `make spur` | The reference spur bench |
| `make blocks` | Every block bench |
| `make signoff` | The transmit clock's sign-off, `signoff run signoff/txclk.toml` |
| `make plots` | The five plots named in section 2, rerunning the loop bench at tt and the model bench at tt and ss |

CI runs .ci/run, which installs what it uses, runs `make test`, draws the DILFD with `make layout`, then runs `signoff run signoff/txclk.toml` and, from the start of its fault check, `signoff run signoff/dilfd.toml`, and prints signoff/pending, both verdicts and the CPU and wall time of the two. The last CI run on a clean clone (60141dd) ended SIGNOFF PASS for the DILFD and SIGNOFF OPEN for the transmit clock, after 195.1 CPU minutes and 41.4 minutes of wall time on 8 cores, against 200 and 40.

## 4. Documents

The documents are listed below.

| Document | Contents |
|---|---|
| doc/datasheet.rst | Description, blocks, logic and registers, results at every corner, loop dynamics, lock, jitter, spur, model, logic bench, open items, benches |
| doc/design_review.rst | Findings of the design review, each with its fix and the test or run that covers it |
| doc/crossings.rst | Block rows at the corner crossings, run once outside CI |
| doc/failures/ | A short note for each design failure met, with its cause and fix |
