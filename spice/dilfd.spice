* ---------------------------------------------------------------------------
* dilfd.spice   tracking differential-injection-locked divide-by-2
* ---------------------------------------------------------------------------

.subckt dilfd vdd vss inj_p inj_n vctrl band2 band1 band0 tank_p tank_n ct ibias

* ---------------------------------------------------------------- centre-tap source
xm_ref   ibias  ibias  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                      ; 50 uA diode
xm_turn  pbias  ibias  vss  vss  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                      ; 1:1 into the PMOS diode
xm_pref  pbias  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 w=9 l=0.5
+ ad=2.61 as=2.61 pd=18.58 ps=18.58                    ; 50 uA, 0.25 V overdrive
xm_src   ct     pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 w=216 l=0.5 nf=24
+ ad=31.32 as=33.93 pd=223 ps=241.5                    ; x24, 1.2 mA into the centre tap

* ---------------------------------------------------------------- cross-coupled pair
xm_core_p  tank_p  tank_n  vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16                     ; 0.6 mA each puts the tank near 0.9 V
xm_core_n  tank_n  tank_p  vss  vss  sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16                     ; 0.6 mA each puts the tank near 0.9 V

* ---------------------------------------------------------------- injection
* The switch gate rests at the threshold above the tank common mode, taken from
* a replica diode standing on ct, so it follows the tank and the body-effected
* threshold over corners. The gate is AC-coupled from the VCO tank, which sits
* near the supply.
xm_rsrc  gate_bias  pbias  vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.9 l=0.5
+ ad=0.261 as=0.261 pd=2.38 ps=2.38                    ; 5 uA for the replica
xm_rep   gate_bias  gate_bias  ct  vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                      ; 1.25 uA/um, just above threshold
xc_inj   inj_p  gate_inj  sky130_fd_pr__cap_mim_m3_1 w=8 l=8       ; 133 fF, 0.8 of the VCO swing on the gate
xr_inj   gate_bias  gate_inj  vss  sky130_fd_pr__res_high_po w=0.35 l=80      ; 80 kohm, 13 MHz high-pass
xm_sw    tank_p  gate_inj  tank_n  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9                      ; 5% locking range at ss on 0.19 V drive

* dummy on the other phase, balancing the VCO's load
xc_dum   inj_n  gate_dum  sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xr_dum   gate_bias  gate_dum  vss  sky130_fd_pr__res_high_po w=0.35 l=80
xm_dum   ct  gate_dum  ct  vss  sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8
+ ad=2.32 as=2.9 pd=18.32 ps=22.9                      ; same bias as the switch

* ---------------------------------------------------------------- fixed capacitance
* The tank is the VCO tank scaled to 0.2 of its capacitance, with 20 times the
* inductance, so each part keeps its share and the ratio of the two frequencies
* stays at 2. The fixed MIM is made smaller by the drawn cell's extracted wiring
* capacitance, because the VCO's range has no margin to give.
xc_fixed   tank_p  tank_n  sky130_fd_pr__cap_mim_m3_1 w=5.24 l=5.24          ; 59 fF differential

* ---------------------------------------------------------------- band bank
* Plates are 0.2 of the VCO's with 13% more area, and switches 0.2 of its width.
* The extra area restores each bit's step, which the drawn plates' bottom-plate
* capacitance shortens when the switch is off.
xbank0  tank_p  tank_n  band0  vbias1  vss  dilfd_bankcell  cap_w=3.89   switch_w=8   switch_nf=4
xbank1  tank_p  tank_n  band1  vbias1  vss  dilfd_bankcell  cap_w=5.58   switch_w=16  switch_nf=8
xbank2  tank_p  tank_n  band2  vbias1  vss  dilfd_bankcell  cap_w=7.97   switch_w=32  switch_nf=16

* ---------------------------------------------------------------- varactor bias ladder
* 10 uA, taps at 0.8, 1.25 and 1.6 V as in the VCO
xr_lad3  vdd     vbias3  vss  sky130_fd_pr__res_high_po w=0.35 l=19.1     ; 20 kohm, 1.6 V
xr_lad2  vbias3  vbias2  vss  sky130_fd_pr__res_high_po w=0.35 l=34.2     ; 35 kohm, 1.25 V
xr_lad1  vbias2  vbias1  vss  sky130_fd_pr__res_high_po w=0.35 l=44.3     ; 45 kohm, 0.8 V
xr_lad0  vbias1  vss     vss  sky130_fd_pr__res_high_po w=0.35 l=79.5     ; 80 kohm
xc_lad3  vbias3  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_lad2  vbias2  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_lad1  vbias1  vss  sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ---------------------------------------------------------------- varactor slices
* Gate width per slice is 0.2 of the VCO's, 6% more to match its tuning share.
xr_tune  vctrl  vtune  vss  sky130_fd_pr__res_high_po w=0.35 l=8.4     ; 9.3 kohm, feed pole within 3% of the VCO's
xvar1  tank_p  tank_n  vtune  vbias1  vss  dilfd_varslice  var_m=8  var_w=2.07
xvar2  tank_p  tank_n  vtune  vbias2  vss  dilfd_varslice  var_m=3  var_w=1.83
xvar3  tank_p  tank_n  vtune  vbias3  vss  dilfd_varslice  var_m=4  var_w=2.01
xvar4  tank_p  tank_n  vtune  vdd     vss  dilfd_varslice  var_m=11 var_w=2.08

.ends dilfd

* ---------------------------------------------------------------------------
.subckt dilfd_bankcell tank_p tank_n bit hold vss cap_w=3.73 switch_w=8 switch_nf=4

xc_p   tank_p  node_p  sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_w}
xc_n   tank_n  node_n  sky130_fd_pr__cap_mim_m3_1 w={cap_w} l={cap_w}
xm_sw  node_p  bit  node_n  vss  sky130_fd_pr__nfet_01v8 w={switch_w} l=0.15 nf={switch_nf}
+ ad={0.145*switch_w} as={0.145*switch_w+0.58} pd={0.29*switch_nf} ps={0.29*switch_nf+4}

* off-state bias, inner nodes to the 0.8 V tap when off
xm_inv_p  bit_n  bit  hold  hold  sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      ; static inverter, minimum size
xm_inv_n  bit_n  bit  vss  vss  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                    ; static inverter, minimum size
xr_p   node_p  bit_n  vss  sky130_fd_pr__res_high_po w=0.35 l=240.5      ; 240 kohm, 5 times the VCO's
xr_n   node_n  bit_n  vss  sky130_fd_pr__res_high_po w=0.35 l=240.5      ; 240 kohm

.ends dilfd_bankcell

* ---------------------------------------------------------------------------
.subckt dilfd_varslice tank_p tank_n vtune vbias vss var_m=8 var_w=2.07

xc_p    tank_p  gate_p  sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63         ; 92 fF, 0.2 of the VCO's coupling
xc_n    tank_n  gate_n  sky130_fd_pr__cap_mim_m3_1 w=6.63 l=6.63         ; 92 fF coupling
xvar_p  vtune  gate_p  vtune  vtune  sky130_fd_pr__pfet_01v8 w={var_w} l=0.5 m={var_m}
+ ad={0.29*var_w} as={0.29*var_w} pd={2*var_w+0.58} ps={2*var_w+0.58}
xvar_n  vtune  gate_n  vtune  vtune  sky130_fd_pr__pfet_01v8 w={var_w} l=0.5 m={var_m}
+ ad={0.29*var_w} as={0.29*var_w} pd={2*var_w+0.58} ps={2*var_w+0.58}
xr_p    gate_p  vbias  vss  sky130_fd_pr__res_high_po w=0.35 l=240.5     ; 240 kohm, 5 times the VCO's
xr_n    gate_n  vbias  vss  sky130_fd_pr__res_high_po w=0.35 l=240.5     ; 240 kohm

.ends dilfd_varslice
