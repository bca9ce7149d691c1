* ---------------------------------------------------------------------------
* vpreset.spice   Vctrl preset switch and window references
* ---------------------------------------------------------------------------

.subckt vpreset vdd vss preset vctrl vref_lo vref_hi

* wire estimates
cw1   preset   vss  10f
cw2   vctrl    vss  10f
cw3   vref_lo  vss  30f
cw4   vref_hi  vss  30f

* ---------------------------------------------------------------- window references
* quarter taps of one 88 kohm string, about 20 uA
xrw1  vdd      vref_hi  vss  sky130_fd_pr__res_high_po w=0.35 l=21
xrw2  vref_hi  wmid     vss  sky130_fd_pr__res_high_po w=0.35 l=21
xrw3  wmid     vref_lo  vss  sky130_fd_pr__res_high_po w=0.35 l=21
xrw4  vref_lo  vss      vss  sky130_fd_pr__res_high_po w=0.35 l=21

* decoupling against comparator kickback
xcl   vref_lo  vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xch   vref_hi  vss  sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* ---------------------------------------------------------------- preset

xpi_n   presetb preset  vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xpi_p   presetb preset  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1  ad=0.4872 as=0.4872 pd=3.94   ps=3.94

* The preset string is 4 kohm and draws 0.45 mA, so it is switched off outside
* preset. Its tap resistance adds to R while C1 charges, so a string of tens of
* microamps would leave Vctrl far short of vdd/2 after 1 us.
xst     st      presetb vdd     vdd  sky130_fd_pr__pfet_01v8 w=120   l=0.15 nf=12 ad=17.4   as=20.3   pd=123.5  ps=144.1  $ wide, the pmos threshold is near 1 V
xrt   st       pmid     vss  sky130_fd_pr__res_high_po w=2.85 l=16.3
xrb   pmid     sb       vss  sky130_fd_pr__res_high_po w=2.85 l=16.3
xsb     sb      preset  vss     vss  sky130_fd_pr__nfet_01v8 w=30    l=0.15 nf=6  ad=4.35   as=5.8    pd=31.74  ps=42.32  $ drop close to that of xst

* pass gate
xtn     vctrl   preset  pmid    vss  sky130_fd_pr__nfet_01v8 w=20    l=0.15 nf=4  ad=2.9    as=4.35   pd=21.16  ps=31.74  $ carries the gate, pmos is off near mid-supply
xtp     vctrl   presetb pmid    vdd  sky130_fd_pr__pfet_01v8 w=20    l=0.15 nf=2  ad=2.9    as=5.8    pd=20.58  ps=41.16

.ends vpreset
