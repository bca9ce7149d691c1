cp bench: pump current, match, compliance and pulse charge from the bias block
* ---------------------------------------------------------------------------
* cp.sp   charge-pump currents, match, compliance and pulse charge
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

.csparam vdd_value = {vdd}

* ---------------------------------------------------------------- bias and pump
* other bias outputs into diodes like the consumers' input devices
xbias  vdd 0 en ib_vco ib_dilfd ib_cml ib_outbuf icp_ref bias
xlv    ib_vco    ib_vco    0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xld    ib_dilfd  ib_dilfd  0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlc    ib_cml    ib_cml    0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo    ib_outbuf ib_outbuf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xcp    vdd 0 up dn vdd icp1 icp0 icp_ref vctrl cp

* filter resistor of the same size, for Icp*R
vr     rtop  0     1
xr1    rtop  r1    0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xr2    r1    0     0 sky130_fd_pr__res_high_po w=1.41 l=22.7

* ---------------------------------------------------------------- pulse charge
* A second bias, detector and pump, with the pump output held at pvc. Clocks
* at 156.25 MHz reach the detector through 100 ohm with 30 ps edges, and fb
* lags ref by poff. They start at pstart, which stays beyond the ramp run.
* The disabled runs set pump_en from pen and give fb its own period. The
* trim runs stop one clock (refon or fbon at 0), so up or dn stays on, and
* set the code from qi1 and qi0.
.param pstart=30u poff=0 pvc=0.9 period=6.4n fbperiod=6.4n edge=30p pen=1
.param refon=1 fbon=1 qi1=1 qi0=0
xbiasq vdd 0 vdd qb_vco qb_dilfd qb_cml qb_outbuf qref bias
rqv    qb_vco    0 10k
rqd    qb_dilfd  0 10k
rqc    qb_cml    0 10k
rqo    qb_outbuf 0 10k
vqr    qr_s  0     pulse(0 {vdd*refon} {pstart} {edge} {edge} {period/2-edge} {period})
rqr    qr_s  qr    100
vqf    qf_s  0     pulse(0 {vdd*fbon} {pstart+poff} {edge} {edge} {fbperiod/2-edge} {fbperiod})
rqf    qf_s  qf    100
vqe    qe_s  0     {pen*vdd}
rqe    qe_s  qen   1k
vq1    q1_s  0     {qi1*vdd}
rq1    q1_s  qi1   1k
vq0    q0_s  0     {qi0*vdd}
rq0    q0_s  qi0   1k
xpfdq  vdd 0 qr qf qup qdn pfd
xcpq   vdd 0 qup qdn qen qi1 qi0 qref qout cp
vq     qout  0     {pvc}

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
  let hi_margin = vhi - (vdd_value - 0.35)
  echo "compliance_hi_margin_v = $&hi_margin"
  echo "leak_na = $&leak_na"
  echo "icp_r_v = $&icp_r_v"
else
  echo "cp bench: the run is short or a pump current is missing"
end

* ---------------------------------------------------------------- pulse runs
* Each run starts from its operating point with both switches open, takes
* two cycles to settle and integrates the held source over the next three
* (12.8 to 32 ns). The gain compares the charge of 100 ps of offset
* with the DC currents above. Results are kept as variables, because every
* run opens a new plot.
if ok
  let unit_up = iu0 * 100e-12 / 6.4e-9
  let unit_dn = id0 * 100e-12 / 6.4e-9
  set unit_up = $&unit_up
  set unit_dn = $&unit_dn
  set zero_worst = 0
  set gain_worst = 100
  set pulses_ok = 1
  alterparam pstart = 1n
  foreach level 0.5 0.9 1.3
    alterparam pvc = $level
    foreach case 0 1 2
      if $case = 0
        alterparam poff = 0
      end
      if $case = 1
        alterparam poff = 100p
      end
      if $case = 2
        alterparam poff = -100p
      end
      reset
      tran 20p 32.1n 0 20p
      let qsum = 1
      meas tran qsum integ i(vq) from=12.8n to=32n > /dev/null
      if time[length(time) - 1] < 32e-9
        set pulses_ok = 0
      end
      if qsum = 1
        set pulses_ok = 0
      end
      let imean = qsum / 19.2e-9
      set i_$case = $&imean
    end
    let izero = ($i_0) * 1e6
    let gain_up = 100 * (($i_1) - ($i_0)) / ($unit_up)
    let gain_dn = 100 * (($i_0) - ($i_2)) / ($unit_dn)
    echo "pulse charge at $level V: $&izero uA at zero offset, gains $&gain_up and $&gain_dn %"
    if abs(izero) > abs($zero_worst)
      set zero_worst = $&izero
    end
    if abs(gain_up - 100) > abs($gain_worst - 100)
      set gain_worst = $&gain_up
    end
    if abs(gain_dn - 100) > abs($gain_worst - 100)
      set gain_worst = $&gain_dn
    end
  end
  if $pulses_ok
    echo "q_zero_ua = $zero_worst"
    echo "q_gain_pct = $gain_worst"
  else
    echo "cp bench: a pulse run is short or its charge was not measured"
  end
end

* ---------------------------------------------------------------- pump disabled
* As in the band search, ref runs at 150 MHz and fb at 160 MHz with the
* output at vdd/2. The mean output current is taken over 100 ns, which holds
* exactly 15 ref and 16 fb cycles, from 10 ns on. The run with pump_en high
* shows that the same run sees the pump's current. Both take a coarser step
* than the pulse runs, since they measure a mean and not a pulse charge.
let half = vdd_value / 2
alterparam pstart = 1n
alterparam poff = 0
alterparam pvc = $&half
alterparam period = 6.6666667n
alterparam fbperiod = 6.25n
set search_ok = 1
foreach enable 0 1
  alterparam pen = $enable
  reset
  tran 20p 110.5n 0 100p
  let qsum = 1
  meas tran qsum integ i(vq) from=10.4n to=110.4n > /dev/null
  if time[length(time) - 1] < 110.4e-9
    set search_ok = 0
  end
  if qsum = 1
    set search_ok = 0
  end
  let imean = abs(qsum) / 100e-9 * 1e6
  set search_$enable = $&imean
end
if $search_ok
  echo "off_current_ua = $search_0"
  echo "on_current_ua = $search_1"
else
  echo "cp bench: a disabled-pump run is short or its charge was not measured"
end

* ---------------------------------------------------------------- trim codes
* Code 0 to 3 is icp1 icp0 = 00 to 11. With fb stopped up stays on from the
* first ref edge, and with ref stopped dn does, so the mean output current
* from 10 to 20 ns is the pump's current at vdd/2.
alterparam pen = 1
alterparam period = 6.4n
alterparam fbperiod = 6.4n
foreach code 0 1 2 3
  let bit1 = floor($code / 2)
  let bit0 = $code - 2 * bit1
  alterparam qi1 = $&bit1
  alterparam qi0 = $&bit0
  foreach stopped 0 1
    if $stopped = 0
      set side = up
      alterparam refon = 1
      alterparam fbon = 0
    else
      set side = dn
      alterparam refon = 0
      alterparam fbon = 1
    end
    reset
    tran 20p 20.5n 0 100p
    let qsum = 1
    meas tran qsum integ i(vq) from=10n to=20n > /dev/null
    if (time[length(time) - 1] < 20e-9) or (qsum = 1)
      echo "cp bench: the $side run of code $code is short or its current was not measured"
    else
      let icode = abs(qsum) / 10e-9 * 1e6
      echo "icp_{$side}_code{$code}_ua = $&icode"
    end
  end
end
quit
.endc

.end
