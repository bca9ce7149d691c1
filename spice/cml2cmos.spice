* ---------------------------------------------------------------------------
* cml2cmos.spice   CML to rail-to-rail CMOS clock converter
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- inverter
.subckt cml2cmos_inv vdd vss in out wn=1 wp=2
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends cml2cmos_inv

* ---------------------------------------------------------------- converter
.subckt cml2cmos vdd vss in_p in_n out

* input coupling
xcc_p in_p a0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                     $ 34 fF against 5 fF of gate
xcc_n in_n b0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4                     $ 34 fF against 5 fF of gate

* self-biased input stages
xia1 vdd vss a0 a1 cml2cmos_inv wn=1 wp=2                             $ gain of 3 on a 0.25 V input
xib1 vdd vss b0 b1 cml2cmos_inv wn=1 wp=2                             $ gain of 3 on a 0.25 V input
xrf_a a1 a0 vss sky130_fd_pr__res_high_po w=0.35 l=50                 $ 50 kohm, 80 MHz high-pass
xrf_b b1 b0 vss sky130_fd_pr__res_high_po w=0.35 l=50                 $ 50 kohm, 80 MHz high-pass

* second stages
xia2 vdd vss a1 a2 cml2cmos_inv wn=1 wp=2                             $ equal to the input stage
xib2 vdd vss b1 b2 cml2cmos_inv wn=1 wp=2                             $ equal to the input stage

* duty correction
* Weak cross-coupled inverters pull the two phases into opposition.
* Without them the duty falls to 46.5% at slow-cold.
xka vdd vss a2 b2 cml2cmos_inv wn=0.42 wp=0.84                        $ minimum width, 0.4 of the main stage
xkb vdd vss b2 a2 cml2cmos_inv wn=0.42 wp=0.84                        $ minimum width, 0.4 of the main stage

* output drivers
xia3 vdd vss a2 dummy cml2cmos_inv wn=1 wp=2                          $ keeps the two phases equally loaded
xib3 vdd vss b2 out   cml2cmos_inv wn=1 wp=2                          $ 10 fF in 50 ps, 20 to 80%
cdummy dummy vss 10f                                                  $ TSPC input and wire of out

* wire estimates
cw_in_p in_p vss 5f
cw_in_n in_n vss 5f
cw_out  out  vss 5f
.ends cml2cmos
