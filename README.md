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

RESULTS_TABLE

## 3. Tools and commands

The project needs ngspice 45 with the SKY130 kit under `$PDK_ROOT`, Python 3 with the packages in requirements.txt, GNU make, and `signoff`, the sign-off command installed on this machine. `signoff run signoff/txclk.toml` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything still failing is listed in signoff/pending.

On a fresh machine, these two commands do all the set-up. The first runs the main job (the closed loop at the typical corner, printing its figures) and the second passes the tests:

```
make loop
make test
```

Other targets: `make blocks` runs every block bench at the typical corner (`CORNER=ss` or `ff` for the others), `make signoff` runs the whole sign-off, and `make plots` remakes the PNGs in doc/. CI runs .ci/run, which installs what it uses, runs `make test`, then `signoff run signoff/txclk.toml`, and prints signoff/pending and the CPU minutes of the sign-off run.
