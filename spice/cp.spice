* ---------------------------------------------------------------------------
* cp.spice   cascoded charge pump with 2-bit current trim
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- unit slices
* The source conducts all the time and its current is steered between the
* output cascode and a dump cascode, so the gate bias lines are not kicked.
* The output cascode's source still falls while its switch is open and is
* recharged by the slice's own current, so short pulses deliver less than
* Icp times their width.
.subckt cp_nslice vdd vss out gcas gsrc gon goff
xsrc    m       gsrc    vss     vss  sky130_fd_pr__nfet_01v8 w=10    l=0.5  nf=2  ad=1.45   as=2.9    pd=10.58  ps=21.16  $ 25 uA, wide for 0.15 V saturation
xswa    a       gon     m       vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ steering, small drop
xcas    out     gcas    a       vss  sky130_fd_pr__nfet_01v8 w=6     l=0.3  nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  $ cascode, wide for headroom
xswb    b       goff    m       vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=1  ad=1.16   as=1.16   pd=8.58   ps=8.58  $ dump side, same as xswa
xcad    vdd     gcas    b       vss  sky130_fd_pr__nfet_01v8 w=6     l=0.3  nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16  $ dump cascode, same as xcas
.ends cp_nslice

.subckt cp_pslice vdd vss out gcas gsrc gon goff
xsrc    m       gsrc    vdd     vdd  sky130_fd_pr__pfet_01v8 w=40    l=0.5  nf=4  ad=5.8    as=8.7    pd=41.16  ps=61.74  $ 25 uA, wide for 0.15 V saturation
xswa    a       gon     m       vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.15 nf=1  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ steering, small drop
xcas    out     gcas    a       vdd  sky130_fd_pr__pfet_01v8 w=24    l=0.3  nf=4  ad=3.48   as=5.22   pd=25.16  ps=37.74  $ cascode, wide for headroom
xswb    b       goff    m       vdd  sky130_fd_pr__pfet_01v8 w=12    l=0.15 nf=1  ad=3.48   as=3.48   pd=24.58  ps=24.58  $ dump side, same as xswa
xcad    vss     gcas    b       vdd  sky130_fd_pr__pfet_01v8 w=24    l=0.3  nf=4  ad=3.48   as=5.22   pd=25.16  ps=37.74  $ dump cascode, same as xcas
.ends cp_pslice

* ---------------------------------------------------------------- pump
.subckt cp vdd vss up dn icp1 icp0 icp_ref vctrl

* wire estimates
cw1   up      vss  10f
cw2   dn      vss  10f
cw3   icp1    vss  5f
cw4   icp0    vss  5f
cw5   icp_ref vss  20f
cw6   vctrl   vss  20f

* nmos reference, the 4 kohm drop sets the wide-swing cascode bias
xrn   icp_ref yn   vss  sky130_fd_pr__res_high_po w=1.41 l=16.2
xnr1  vdd vss yn   icp_ref yn   vdd  vss  cp_nslice
xnr2  vdd vss yn   icp_ref yn   vdd  vss  cp_nslice

* pmos reference
xrp   yp   xp   vss  sky130_fd_pr__res_high_po w=1.41 l=16.2
xnm1  vdd vss xp   icp_ref yn   vdd  vss  cp_nslice
xnm2  vdd vss xp   icp_ref yn   vdd  vss  cp_nslice
xpr1  vdd vss yp   xp   yp   vss  vdd  cp_pslice
xpr2  vdd vss yp   xp   yp   vss  vdd  cp_pslice

* trim decode, the icp1 and icp0 slices get their source gates
xi1n    icp1b   icp1    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ static, minimum
xi1p    icp1b   icp1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xi0n    icp0b   icp0    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi0p    icp0b   icp0    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1  ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xt1n    gn1     icp1    yn      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ passes a bias, no current
xt1p    gn1     icp1b   yn      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xo1n    gn1     icp1b   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42  $ holds the slices off
xt0n    gn0     icp0    yn      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xt0p    gn0     icp0b   yn      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xo0n    gn0     icp0b   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs1n    gp1     icp1    yp      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xs1p    gp1     icp1b   yp      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xq1p    gp1     icp1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xs0n    gp0     icp0    yp      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xs0p    gp0     icp0b   yp      vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58
xq0p    gp0     icp0    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1  ad=0.1218 as=0.1218 pd=1.42   ps=1.42

* switch drive, the up side is sized up to keep pace with the shorter dn side
xu1n    ub1     up      vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ input stage, light load on the pfd
xu1p    ub1     up      vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xu2n    ut2     ub1     vss     vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15 nf=1  ad=0.87   as=0.87   pd=6.58   ps=6.58  $ drives the five dump switches
xu2p    ut2     ub1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2  ad=0.87   as=1.74   pd=6.58   ps=13.16
xu3n    ub3     ut2     vss     vss  sky130_fd_pr__nfet_01v8 w=8     l=0.15 nf=1  ad=2.32   as=2.32   pd=16.58  ps=16.58  $ drives the five output switches
xu3p    ub3     ut2     vdd     vdd  sky130_fd_pr__pfet_01v8 w=16    l=0.15 nf=2  ad=2.32   as=4.64   pd=16.58  ps=33.16
xgdn    dt0     vdd     dn      vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1  ad=0.29   as=0.29   pd=2.58   ps=2.58  $ pass gate, delay of one inverter
xgdp    dt0     vss     dn      vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58
xd1n    db1     dt0     vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ drives the five dump switches
xd1p    db1     dt0     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16
xd2n    dt2     db1     vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1  ad=0.58   as=0.58   pd=4.58   ps=4.58  $ drives the five output switches
xd2p    dt2     db1     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=2  ad=0.58   as=1.16   pd=4.58   ps=9.16

* output slices, two fixed, two on icp1, one on icp0
* (50, 75, 100 and 125 uA for icp1 icp0 = 00, 01, 10, 11)
xdn1  vdd vss vctrl icp_ref yn   dt2  db1  cp_nslice
xdn2  vdd vss vctrl icp_ref yn   dt2  db1  cp_nslice
xdn3  vdd vss vctrl icp_ref gn1  dt2  db1  cp_nslice
xdn4  vdd vss vctrl icp_ref gn1  dt2  db1  cp_nslice
xdn5  vdd vss vctrl icp_ref gn0  dt2  db1  cp_nslice
xup1  vdd vss vctrl xp   yp   ub3  ut2  cp_pslice
xup2  vdd vss vctrl xp   yp   ub3  ut2  cp_pslice
xup3  vdd vss vctrl xp   gp1  ub3  ut2  cp_pslice
xup4  vdd vss vctrl xp   gp1  ub3  ut2  cp_pslice
xup5  vdd vss vctrl xp   gp0  ub3  ut2  cp_pslice

.ends cp
