* ---------------------------------------------------------------------------
* cp.spice   drain-steered charge pump with 2-bit current trim
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- current units
* Source and cascode conduct all the time. The current is steered at the
* cascode drain, so no internal node of the unit moves when the pump switches.
* The output groups below are these devices with m= on the kit model.
* The steered drain follows Vctrl while its switch is on, and Vctrl moves by
* the pulse's net charge over about 0.5 pF, so the drain's capacitance takes
* a share of every net charge. The cascodes are therefore half the width that
* headroom alone would take, and the reference units match them. The output
* sources are sized for the loop's gain as the model bench measures it with
* the phase moving on that node.
.subckt cp_nunit vss out gcas gsrc
xsrc    m       gsrc    vss     vss  sky130_fd_pr__nfet_01v8 w=10    l=0.5  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ 25 uA, wide for 0.15 V saturation
xcas    out     gcas    m       vss  sky130_fd_pr__nfet_01v8 w=3     l=0.3  nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ cascode, small steered drain
.ends cp_nunit

.subckt cp_punit vdd out gcas gsrc
xsrc    m       gsrc    vdd     vdd  sky130_fd_pr__pfet_01v8 w=40    l=0.5  nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74  $ 25 uA, wide for 0.15 V saturation
xcas    out     gcas    m       vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.3  nf=2  ad=1.74   as=3.48   pd=12.58  ps=25.16  $ cascode, small steered drain
.ends cp_punit

* ---------------------------------------------------------------- steering
* Two equal transmission gates take the summed drain either to the output or
* to the dump node, which the follower holds at Vctrl, so the drain only
* moves as far as Vctrl does during a pulse. Each gate's channel charge and
* overlap charge leave at turn-off what they took at turn-on.
.subckt cp_steer vdd vss d out dump on onb
xon     out     on      d       vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   $ low threshold, conducts at mid-supply
xonp    out     onb     d       vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ carries the upper part of the range
xoff    dump    onb     d       vss  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16   $ same as xon
xoffp   dump    on      d       vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=2  ad=1.16   as=2.32   pd=8.58   ps=17.16  $ same as xonp
.ends cp_steer

* ---------------------------------------------------------------- switch drive
* True and complement come from a pass gate and a nand of equal delay, and
* both must pass the detector's 108 to 183 ps pulses at full width, so
* every stage has a fan-out near two. Each driver buffers its own enable,
* because the pass gates kick their gate nodes at every edge, and a node
* shared by the up and dn drivers made each pulse's width depend on the
* other's timing. With en low both outputs rest in the off state, so the
* current goes to the dump node whatever the detector does.
.subckt cp_drive vdd vss in en on onb

* local enable
xe1n    enl_b   en      vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xe1p    enl_b   en      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xe2n    enl     enl_b   vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xe2p    enl     enl_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58

* complement path, nand with the enable
xi1n    c1      in      n1      vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ series pair
xi1e    n1      enl     vss     vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58   $ enable at the rail end, off the fast input's path
xi1p    c1      in      vdd     vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ rises as fast as the pair falls
xi1q    c1      enl     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ static hold while disabled, minimum
xc2n    c2      c1      vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xc2p    c2      c1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xc3n    onb     c2      vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58   $ drives 12 um of switch gate
xc3p    onb     c2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16

* true path, pass gate in place of the nand
xgn     t1      enl     in      vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1  ad=0.435  as=0.435  pd=3.58   ps=3.58
xgp     t1      enl_b   in      vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
xgo     t1      enl_b   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   $ static hold while disabled, minimum
xt2n    t2      t1      vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xt2p    t2      t1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58
xt3n    on      t2      vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58
xt3p    on      t2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16
.ends cp_drive

* ---------------------------------------------------------------- dump follower
* Two single-stage amplifiers in unity gain, an nmos pair for the upper part
* of the range and a pmos pair for the lower part. Their 100 uA tails keep the
* offset that the up and dn mismatch current causes small. The capacitor carries the
* net current of a phase offset, so the amplifiers only restore it.
.subckt cp_follow vdd vss in out gn gp
xnt     nt      gn      vss     vss  sky130_fd_pr__nfet_01v8 w=10    l=0.5  nf=2 m=4  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ 100 uA tail, four pump units
xn1     na      in      nt      vss  sky130_fd_pr__nfet_01v8 w=4     l=0.5  nf=1 m=4  ad=1.16   as=1.16   pd=8.58   ps=8.58
xn2     out     out     nt      vss  sky130_fd_pr__nfet_01v8 w=4     l=0.5  nf=1 m=4  ad=1.16   as=1.16   pd=8.58   ps=8.58
xnl1    na      na      vdd     vdd  sky130_fd_pr__pfet_01v8 w=8     l=1    nf=1 m=4  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ long for gain
xnl2    out     na      vdd     vdd  sky130_fd_pr__pfet_01v8 w=8     l=1    nf=1 m=4  ad=2.32   as=2.32   pd=16.58  ps=16.58
xpt     pt      gp      vdd     vdd  sky130_fd_pr__pfet_01v8 w=40    l=0.5  nf=4 m=4  ad=5.8    as=8.7    pd=41.16  ps=61.74  $ 100 uA tail, four pump units
xp1     pa      in      pt      vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.5  nf=1 m=4  ad=2.32   as=2.32   pd=16.58  ps=16.58
xp2     out     out     pt      vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.5  nf=1 m=4  ad=2.32   as=2.32   pd=16.58  ps=16.58
xpl1    pa      pa      vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=1    nf=1 m=4  ad=0.58   as=0.58   pd=4.58   ps=4.58   $ long for gain
xpl2    out     pa      vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=1    nf=1 m=4  ad=0.58   as=0.58   pd=4.58   ps=4.58
xcd     out     vss     sky130_fd_pr__cap_mim_m3_1 w=40 l=40  $ 3.2 pF, 25 mV for 300 ps at 250 uA
.ends cp_follow

* ---------------------------------------------------------------- pump
.subckt cp vdd vss up dn pump_en icp1 icp0 icp_ref vctrl

* wire estimates
cw1   up      vss  10f
cw2   dn      vss  10f
cw7   pump_en vss  5f
cw3   icp1    vss  5f
cw4   icp0    vss  5f
cw5   icp_ref vss  20f
cw6   vctrl   vss  20f

* nmos reference, the 4 kohm drop sets the wide-swing cascode bias
xrn   icp_ref yn   vss  sky130_fd_pr__res_high_po w=1.41 l=16.2
xnr1  vss yn   icp_ref yn   cp_nunit
xnr2  vss yn   icp_ref yn   cp_nunit

* pmos reference
xrp   yp   xp   vss  sky130_fd_pr__res_high_po w=1.41 l=16.2
xnm1  vss xp   icp_ref yn   cp_nunit
xnm2  vss xp   icp_ref yn   cp_nunit
xpr1  vdd yp   xp   yp   cp_punit
xpr2  vdd yp   xp   yp   cp_punit

* trim decode, the icp1 and icp0 units get their source gates
xi1n    icp1b   icp1    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ static, minimum
xi1p    icp1b   icp1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xi0n    icp0b   icp0    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi0p    icp0b   icp0    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xt1n    gn1     icp1    yn      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ passes a bias, no current
xt1p    gn1     icp1b   yn      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xo1n    gn1     icp1b   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ holds the units off
xt0n    gn0     icp0    yn      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xt0p    gn0     icp0b   yn      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xo0n    gn0     icp0b   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs1n    gp1     icp1    yp      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xs1p    gp1     icp1b   yp      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xq1p    gp1     icp1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs0n    gp0     icp0    yp      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xs0p    gp0     icp0b   yp      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xq0p    gp0     icp0    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* switch drive
xdrvu vdd vss up   pump_en upon upoff  cp_drive
xdrvd vdd vss dn   pump_en dnon dnoff  cp_drive

* dump node
xfol  vdd vss vctrl dump yn yp  cp_follow

* dn units, four fixed, four on icp1, two on icp0
* (106, 160, 214 and 268 uA at tt for icp1 icp0 = 00, 01, 10, 11)
xdsa    dna     yn      vss     vss  sky130_fd_pr__nfet_01v8 w=10.8  l=0.5  nf=2  m=4  ad=1.566  as=3.132  pd=11.38  ps=22.76  $ four pump units
xdca    dsink   icp_ref dna     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.3  nf=1  m=4  ad=0.87   as=0.87   pd=6.58   ps=6.58
xdsb    dnb     gn1     vss     vss  sky130_fd_pr__nfet_01v8 w=10.8  l=0.5  nf=2  m=4  ad=1.566  as=3.132  pd=11.38  ps=22.76  $ four pump units
xdcb    dsink   icp_ref dnb     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.3  nf=1  m=4  ad=0.87   as=0.87   pd=6.58   ps=6.58
xdsc    dnc     gn0     vss     vss  sky130_fd_pr__nfet_01v8 w=10.8  l=0.5  nf=2  m=2  ad=1.566  as=3.132  pd=11.38  ps=22.76  $ two pump units
xdcc    dsink   icp_ref dnc     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.3  nf=1  m=2  ad=0.87   as=0.87   pd=6.58   ps=6.58
xsdn  vdd vss dsink vctrl dump dnon dnoff  cp_steer

* up units, the same
xusa    upa     yp      vdd     vdd  sky130_fd_pr__pfet_01v8 w=43.2  l=0.5  nf=4  m=4  ad=6.264  as=9.396  pd=44.36  ps=66.54  $ four pump units
xuca    dsrc    xp      upa     vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.3  nf=2  m=4  ad=1.74   as=3.48   pd=12.58  ps=25.16
xusb    upb     gp1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=43.2  l=0.5  nf=4  m=4  ad=6.264  as=9.396  pd=44.36  ps=66.54  $ four pump units
xucb    dsrc    xp      upb     vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.3  nf=2  m=4  ad=1.74   as=3.48   pd=12.58  ps=25.16
xusc    upc     gp0     vdd     vdd  sky130_fd_pr__pfet_01v8 w=43.2  l=0.5  nf=4  m=2  ad=6.264  as=9.396  pd=44.36  ps=66.54  $ two pump units
xucc    dsrc    xp      upc     vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.3  nf=2  m=2  ad=1.74   as=3.48   pd=12.58  ps=25.16
xsup  vdd vss dsrc  vctrl dump upon upoff  cp_steer

.ends cp
