# fescue-txclk

fescue-txclk is a 4.8 to 5.0 GHz integer-N transmit clock for a 10 Gb/s serializer on SKY130. It multiplies a 150 to 156.25 MHz reference by 32 and drives a duty-corrected CML clock into the serializer's final 2:1 stage, from one 1.8 V supply (1.71 to 1.89 V) over -40 to 125 C. Every analog block is a hand-written SPICE subcircuit on the kit's devices. The first divider is a tracking differential-injection-locking frequency divider (DILFD): its varactor takes the VCO's Vctrl and its bank takes the VCO's band code, so its free-running frequency stays at half the VCO's across bands and corners.

## 1. Block diagram

The signal path is shown below. Coils are pi models with a Q of 10, outside the blocks. Every connection from a tank to a gate is AC-coupled through MIM and biased through res_high_po.

```
 ref_clk ─► refbuf ─┬─► div2 ─► clk_logic ─► logic (not built yet): sequencer, band search,
                    │                          lock detect, registers, duty SAR
                    ▼
                   pfd ─up/dn─► cp ─► lpf ─ vctrl ─┬─► vco (coil_vco) ─┬─► outbuf ─► out_p/out_n ─► duty_det ─► comp
                    ▲                  ▲ vpreset   │      │ inj        │    ▲ dac[5:0]
                    │  comp, comp_lo ◄─┘ (window)  └──► dilfd (coil_dilfd)
                    │                                     │ 2.4 to 2.5 GHz
                   fb ◄─ div4 ◄─ tspc_div2 ◄─ cml2cmos ◄─ cml_div2
                    └─► div2 ─► fb2
```

## 2. Results

All figures below come from transistor-level schematic simulation in ngspice, from `signoff run signoff/txclk.toml` on this tree at the three sign-off corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, resistors and capacitors low). No block is drawn yet, so no figure comes from an extracted layout, and no figure comes from the model, which is not built yet. The table gives the specification's rows.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest output frequency | at most 4.8 GHz | 4.395 | 4.201 | 4.623 | vco_tune, schematic |
| Highest output frequency | at least 5.0 GHz | 5.405 | 5.196 | 5.588 | vco_tune, schematic |
| Band overlap, share of a step | at least 20% | 75.0 | 53.1 | 76.5 | vco_tune, schematic |
| DILFD lowest divided input, with tracking | at most 4.7 GHz | 4.429 | 4.228 | 4.667 | dilfd_track, schematic (extracted layout pending) |
| DILFD highest divided input, with tracking | at least 5.1 GHz | 5.480 | 5.260 | 5.692 | dilfd_track, schematic (extracted layout pending) |
| Settled phase error, peak to peak, last ten cycles | at most 5 ps | 0.001 | 0.000 | 0.206 | loop, settling run |
| Phase error at the start of the settling run | at least 500 ps | 772.7 | 726.1 | 768.6 | loop, settling run |
| VCO cycles per reference cycle | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | loop, ten-cycle transistor runs |
| Sign of the Vctrl correction | +1 | +1 | +1 | +1 | loop, ten-cycle transistor runs |
| Supply power in lock | at most 36 mW | 25.16 | | | loop, ten-cycle transistor run (fb late) |
| Loop bandwidth | 2 to 4 MHz | pending | pending | pending | model, not built |
| Loop peaking | at most 1 dB | pending | pending | pending | model, not built |
| Lock time from reset | at most 15 us | pending | pending | pending | model, not built |
| Integrated jitter, 10 kHz to 20 MHz (estimate) | at most 1.5 ps at ss | | pending | | model and noise budget, not built |
| Vctrl margin to the pump's compliance | at least 50 mV | pending | pending | pending | model, not built |
| Reference spur | at most -42 dBc | pending | pending | pending | spur bench, not built |
| Duty cycle after trim, corners and ten mismatch samples | 48 to 52% | pending | pending | pending | duty bench and logic, not built |
| Model against transistors, phase step | at most 20% | pending | pending | pending | model, not built |
| Logic bench, reset test, flow and slack | no failure, no negative slack | pending | | | logic and flow, not built |

The loop bench runs in two ways because a settling run with every block on transistors would take 11 to 13 hours of CPU a corner (estimated from the CPU rate of the transistor runs, which depends on the load of the machine, and printed by the bench as transistor_settle_cpu_min_estimate). The settling run keeps the reference receiver, PFD, pump, filter and bias on transistors and replaces the VCO and divider chain by a phase integrator fitted at that corner to five transistor runs of the VCO with its real loads, with the measured Vctrl load of both varactor networks on Vctrl. It starts from the preset Vctrl (vdd/2) on the band that a 3-step binary search picks, with fb more than 500 ps behind the reference, and runs for 8 us. The ten-cycle runs then place every block on transistors (txclk_top, with the DILFD, CML divider, TSPC and static dividers real), start in lock at the fitted Vctrl with the reference set to the measured VCO frequency over 32, and run ten reference cycles twice, with fb 100 ps later and 100 ps earlier than the phase at which the settling run rests. The divide ratio is counted in each, and the sign of the correction is taken from the difference in the filter's C1 voltage between the two. The power excludes the logic, which is not built.

The project's own rows, from the block benches, are met at every corner except one. The Vctrl load of both varactor networks is 1.86 to 2.18 pF against the plan's 0.5 pF (vctrl_ac, schematic), so the pump and filter were scaled by two (200 uA, 11 kohm, 92 pF) to keep the C2 pole above three times crossover; that row stays pending until the model checks bandwidth and peaking with the measured load. Every unmet row and every part not built stands in signoff/pending, which CI prints.

Two plots are generated by `make plots`: doc/vco_tuning_tt.png (tuning curves of the 8 bands at tt, schematic) and doc/lock_transient_tt.png (the settling run of the loop bench at tt).

## 3. Tools and commands

The project needs ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, GNU make, and `signoff`, the sign-off command installed on this machine. `signoff run signoff/txclk.toml` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything still failing is listed in signoff/pending.

On a fresh machine, these two commands do all the set-up. The first runs the main job (the closed loop at the typical corner, printing its figures) and the second passes the tests:

```
make loop
make test
```

Other targets: `make blocks` runs every block bench at the typical corner (`CORNER=ss` or `ff` for the others), `make signoff` runs the whole sign-off, and `make plots` remakes the PNGs in doc/. CI runs .ci/run, which installs what it uses, runs `make test`, then `signoff run signoff/txclk.toml`, and prints signoff/pending and the CPU minutes of the sign-off run.

## 4. Documents

The datasheet is doc/datasheet.rst. The findings of the design review, with the test or run that covers each, are in doc/design_review.rst, and each design failure met so far has a short note with its cause and fix in doc/failures/.
