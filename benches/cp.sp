cp bench: pump current, match, compliance and pulse charge from the bias block
* ---------------------------------------------------------------------------
* cp.sp   charge-pump currents, match, compliance and pulse charge
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- stimulus
* One bias, detector and pump serve every run, and the control section sets
* the parameters below and resets the circuit before each run. Clocks reach
* the detector through 100 ohm with 30 ps edges, fb lagging ref by poff. A
* clock with its on parameter at 0 stays low, and a period longer than the
* run gives a single rising edge, so up or dn stays on.
* The source vout holds the pump's output, and the filter stays out. The ramp
* runs take it from out_low at 1 us to out_mid at 3 us, hold it to 3.5 us and
* take it on to out_high at 5.5 us. The output is ramped instead of swept in
* DC, because the DC sweep falls back on gmin stepping at every point here and
* runs twenty times longer. The other runs hold it flat.
.param pstart=100n poff=0 period=20u fbperiod=20u edge=30p
.param refon=1 fbon=0 pen=1 qi1=1 qi0=0
.param out_low=0 out_mid={vdd/2} out_high={vdd}
.csparam vdd_value = {vdd}

vsup   vdd   0     {vdd}
vref   ref_s 0     pulse(0 {vdd*refon} {pstart} {edge} {edge} {period/2-edge} {period})
rref   ref_s ref   100
vfb    fb_s  0     pulse(0 {vdd*fbon} {pstart+poff} {edge} {edge} {fbperiod/2-edge} {fbperiod})
rfb    fb_s  fb    100
ven    en_s  0     {pen*vdd}
ren    en_s  en    1k
vi1    i1_s  0     {qi1*vdd}
ri1    i1_s  icp1  1k
vi0    i0_s  0     {qi0*vdd}
ri0    i0_s  icp0  1k
vout   vctrl 0     pwl(0 {out_low} 1u {out_low} 3u {out_mid} 3.5u {out_mid} 5.5u {out_high})

* ---------------------------------------------------------------- bias, detector and pump
* other bias outputs into diodes like the consumers' input devices
xbias  vdd 0 vdd ib_vco ib_dilfd ib_cml ib_outbuf icp_ref bias
xlv    ib_vco    ib_vco    0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xld    ib_dilfd  ib_dilfd  0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xlc    ib_cml    ib_cml    0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo    ib_outbuf ib_outbuf 0 0 sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpfd   vdd 0 ref fb up dn pfd
xcp    vdd 0 up dn en icp1 icp0 icp_ref vctrl cp

* filter resistor of the same size, for Icp*R
vr     rtop  0     1
xr1    rtop  r1    0 sky130_fd_pr__res_high_po w=1.41 l=22.7
xr2    r1    0     0 sky130_fd_pr__res_high_po w=1.41 l=22.7

* A truncation tolerance of 1 holds every run. At the default of 7 the pulse
* charge moved with where the steps fell against the detector's edges, by up
* to 0.33 uA at a 20 ps cap.
.options trtol=1

.control
set num_threads=1
option klu=0
option method=trap

* ---------------------------------------------------------------- ramp runs
* One 5.5 us run each with up on (phase 0), dn on (1) and both open (2).
* The open run is subtracted point by point from the other two, which
* removes the displacement current of the ramp. On the 10 ns grid the ramp starts at
* point 100, position j (0 to 400, vdd/2 at 200) is point 100 + j below
* vdd/2 and point 150 + j above it, and the hold ends at point 345.
foreach phase 0 1 2
  alterparam refon = 0
  alterparam fbon = 0
  if $phase = 0
    alterparam refon = 1
  end
  if $phase = 1
    alterparam fbon = 1
  end
  reset
  tran 10n 5.5u 0 10n
  linearize v(vctrl) i(vout) i(vr)
  let iout = i(vout)
  set ramp_plot_$phase = $curplot
end
let iup = {$ramp_plot_0}.iout
let idn = {$ramp_plot_1}.iout
let iopen = iout
let vsweep = v(vctrl)
let rfilt = -1 / i(vr)[0]

* ---------------------------------------------------------------- figures
let ok = 1
if (length(iup) < 551) or (length(idn) < 551) or (length(iopen) < 551)
  let ok = 0
end
if ok
  let leak = iopen[345]
  let iu0 = iup[345] - leak
  let id0 = leak - idn[345]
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
      let iu = iup[p] - iopen[p]
      let id = iopen[p] - idn[p]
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
      let iu = iup[p] - iopen[p]
      let id = iopen[p] - idn[p]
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
  echo "cp bench: a ramp run is short or a pump current is missing"
end

* ---------------------------------------------------------------- pulse runs
* Clocks at 156.25 MHz from 1 ns. Each run starts from its operating point
* with both switches open, takes one cycle to settle and integrates the held
* source over the next (6.4 to 12.8 ns). The gain compares the charge of
* 100 ps of offset with the DC currents above. Results are kept as
* variables, because every run opens a new plot.
* With the tight tolerance a 20 ps cap came within 0.08 uA of a 5 ps cap at
* tt, ss_cold and ff, while 50 to 200 ps caps were off by up to 0.6 uA.
if ok
  let unit_up = iu0 * 100e-12 / 6.4e-9
  let unit_dn = id0 * 100e-12 / 6.4e-9
  set unit_up = $&unit_up
  set unit_dn = $&unit_dn
  set zero_worst = 0
  set gain_worst = 100
  set pulses_ok = 1
  alterparam pstart = 1n
  alterparam period = 6.4n
  alterparam fbperiod = 6.4n
  alterparam refon = 1
  alterparam fbon = 1
  foreach level 0.5 0.9 1.3
    alterparam out_low = $level
    alterparam out_mid = $level
    alterparam out_high = $level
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
      tran 20p 12.9n 0 20p
      let qsum = 1
      meas tran qsum integ i(vout) from=6.4n to=12.8n > /dev/null
      if time[length(time) - 1] < 12.8e-9
        set pulses_ok = 0
      end
      if qsum = 1
        set pulses_ok = 0
      end
      let imean = qsum / 6.4e-9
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
* exactly 15 ref and 16 fb cycles, from 10.4 ns on. The run with pump_en high
* shows that the same run sees the pump's current. These runs take a coarser
* step than the pulse runs, since they measure a mean and not a pulse charge.
let half = vdd_value / 2
alterparam pstart = 1n
alterparam poff = 0
alterparam out_low = $&half
alterparam out_mid = $&half
alterparam out_high = $&half
alterparam period = 6.6666667n
alterparam fbperiod = 6.25n
alterparam refon = 1
alterparam fbon = 1
set search_ok = 1
foreach enable 0 1
  alterparam pen = $enable
  reset
  tran 20p 110.5n 0 200p
  let qsum = 1
  meas tran qsum integ i(vout) from=10.4n to=110.4n > /dev/null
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
    meas tran qsum integ i(vout) from=10n to=20n > /dev/null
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
