cp bench: pump current, match and compliance from the bias block
* ---------------------------------------------------------------------------
* cp.sp   charge-pump currents, match and compliance
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- stimulus
* The output is ramped slowly instead of swept in DC, because the DC sweep
* falls back on gmin stepping at every point here and runs twenty times longer.
* Logic inputs switch with 30 ps edges through 1 kohm.
* Each 5.5 us phase ramps vctrl from 0 to vdd/2, holds it, and ramps on to vdd.
* The phase with both switches open is subtracted point by point from the up
* and dn phases, which removes the displacement current of the ramps. The
* filter stays out, since the source holds vctrl.
vsup   vdd   0     {vdd}
ven    en_s  0     pwl(0 0 50n 0 50.03n {vdd})
ren    en_s  en    1k
vup    up_s  0     pwl(0 0 100n 0 100.03n {vdd} 6.2u {vdd} 6.20003u 0)
rup    up_s  up    1k
vdn    dn_s  0     pwl(0 0 6.2u 0 6.20003u {vdd} 11.7u {vdd} 11.70003u 0)
rdn    dn_s  dn    1k
vi1    i1_s  0     {vdd}
ri1    i1_s  icp1  1k
vi0    i0_s  0     0
ri0    i0_s  icp0  1k
vout   vctrl 0     pwl(0 0
+   1u 0      3u {vdd/2}      3.5u {vdd/2}     5.5u {vdd}     5.55u {vdd}     5.75u 0
+ 6.5u 0    8.5u {vdd/2}      9.0u {vdd/2}    11.0u {vdd}    11.05u {vdd}    11.25u 0
+  12u 0     14u {vdd/2}     14.5u {vdd/2}    16.5u {vdd}    16.55u {vdd}    16.75u 0)

* ---------------------------------------------------------------- bias and pump
* other bias outputs into diodes like the consumers' input devices
xbias  vdd 0 en ib_vco ib_dilfd ib_cml ib_outbuf icp_ref bias
xlv    ib_vco    ib_vco    0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xld    ib_dilfd  ib_dilfd  0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlc    ib_cml    ib_cml    0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo    ib_outbuf ib_outbuf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcp    vdd 0 up dn icp1 icp0 icp_ref vctrl cp

* filter resistor of the same size, for Icp*R
vr     rtop  0     1
xr1    rtop  r1    0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xr2    r1    r2    0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xr3    r2    r3    0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xr4    r3    0     0 sky130_fd_pr__res_high_po w=1.41 l=22.7

.control
set num_threads=1
option klu=0
option method=trap

* ---------------------------------------------------------------- run
* On the 10 ns grid the up phase starts at point 100, the dn phase at 650 and
* the open phase at 1200. Ramp position j (0 to 400, vdd/2 at 200) is point
* j of a phase below vdd/2 and point j + 50 above it, and the hold ends at 245.
tran 10n 17.5u 0 10n
linearize v(vctrl) i(vout) i(vr)
let vsweep = v(vctrl)
let iout = i(vout)
let rfilt = -1 / i(vr)[0]

* ---------------------------------------------------------------- figures
let ok = 1
if length(iout) < 1700
  let ok = 0
end
if ok
  let leak = iout[1445]
  let iu0 = iout[345] - leak
  let id0 = leak - iout[895]
  if iu0 < 1e-6
    let ok = 0
  end
  if id0 < 1e-6
    let ok = 0
  end
end

if ok
  * walk out from vdd/2 while both currents stay within 10%
  let j = 200
  let walk = 1
  while walk
    if j = 0
      let walk = 0
    else
      let p = 100 + j - 1
      let iu = iout[p] - iout[p + 1100]
      let id = iout[p + 1100] - iout[p + 550]
      if abs(iu / iu0 - 1) > 0.1
        let walk = 0
      end
      if abs(id / id0 - 1) > 0.1
        let walk = 0
      end
      if walk
        let j = j - 1
      end
    end
  end
  let vlo = vsweep[100 + j]
  let j = 200
  let walk = 1
  while walk
    if j = 400
      let walk = 0
    else
      let p = 150 + j + 1
      let iu = iout[p] - iout[p + 1100]
      let id = iout[p + 1100] - iout[p + 550]
      if abs(iu / iu0 - 1) > 0.1
        let walk = 0
      end
      if abs(id / id0 - 1) > 0.1
        let walk = 0
      end
      if walk
        let j = j + 1
      end
    end
  end
  let vhi = vsweep[150 + j]

  let icp_up_ua = iu0 * 1e6
  let icp_dn_ua = id0 * 1e6
  let mismatch_pct = 200 * abs(iu0 - id0) / (iu0 + id0)
  let leak_na = abs(leak) * 1e9
  let icp_r_v = 0.5 * (iu0 + id0) * rfilt
  echo "icp_up_ua = $&icp_up_ua"
  echo "icp_dn_ua = $&icp_dn_ua"
  echo "mismatch_pct = $&mismatch_pct"
  echo "compliance_lo_v = $&vlo"
  echo "compliance_hi_v = $&vhi"
  echo "leak_na = $&leak_na"
  echo "icp_r_v = $&icp_r_v"
else
  echo "cp bench: the run is short or a pump current is missing"
end
quit
.endc

.end
