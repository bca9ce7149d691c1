cml_div2 divide ratio, input sensitivity and duty into cml2cmos
* ---------------------------------------------------------------------------
* cml_div2.sp   CML divider and converter, sine and VCO drive
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- supplies
vsupply  vdd      0 {vdd}
vdivider vdd_div  0 {vdd}
vconvert vdd_conv 0 {vdd}

* ---------------------------------------------------------------- bias
xrbias vdd ibias 0 sky130_fd_pr__res_high_po w=0.35 l=39              $ 25 uA into the reference diode at tt

* ---------------------------------------------------------------- source
* Both sides are rewritten by the control section for every case.
vsource_p source_p 0 sin(0.9 0.3 2.7e9 0 0 0)
vsource_n source_n 0 sin(0.9 0.3 2.7e9 0 0 180)
rsource_p source_p in_p 100
rsource_n source_n in_n 100

* ---------------------------------------------------------------- device under test
xdivider vdd_div  0 in_p in_n div_p div_n ibias cml_div2
xconvert vdd_conv 0 div_p div_n out cml2cmos
cload out 0 5f                                                         $ input of the TSPC divide-by-2

* ---------------------------------------------------------------- oscillator chain
* The chain has its own supply so that the sine cases measure the current
* of the first divider and converter alone.
.include spice/coil_vco.spice
.include spice/coil_dilfd.spice
vchain vdd_chain 0 {vdd}
vcontrol control 0 0.9
rcontrol control vctrl 1k                                              $ loop filter stand-in
xrvco    vdd_chain ib_vco    0 sky130_fd_pr__res_high_po w=0.35 l=19.5 $ 50 uA at tt
xrdilfd  vdd_chain ib_dilfd  0 sky130_fd_pr__res_high_po w=0.35 l=19.5 $ 50 uA at tt
xrchain  vdd_chain ib_chain  0 sky130_fd_pr__res_high_po w=0.35 l=39   $ 25 uA at tt
xvco   vdd_chain 0 vctrl 0 vdd_chain vdd_chain vco_p vco_n ib_vco vco
xlvco  vco_p vco_n vdd_chain coil_vco
coutbuf_p vco_p 0 40f                                                  $ input of the output buffer
coutbuf_n vco_n 0 40f                                                  $ input of the output buffer
xdilfd vdd_chain 0 vco_p vco_n vctrl 0 vdd_chain vdd_chain dil_p dil_n dil_ct ib_dilfd dilfd
xldilfd dil_p dil_n dil_ct coil_dilfd
xchaindiv  vdd_chain 0 dil_p dil_n chain_p chain_n ib_chain cml_div2
xchainconv vdd_chain 0 chain_p chain_n chain_out cml2cmos
cchain chain_out 0 5f                                                  $ input of the TSPC divide-by-2

* A simulation starts the latches and the VCO at their balanced points and
* stays there, so each is given a small initial imbalance.
.ic v(div_p)=1.7 v(div_n)=1.3 v(chain_p)=1.7 v(chain_n)=1.3 v(vco_p)=1.9 v(vco_n)=1.7

.control
set num_threads=1
option method=trap
let supply = @vsupply[dc]
let mid = supply/2
let high_cm = supply - 0.3

* ---------------------------------------------------------------- results
let worst_ratio = 2
let worst_duty = 50
let worst_current = 0
let worst_convert = 0
let failures = 0
let search_failures = 0
let min_amp = 0
let chain_failures = 0
let chain_ratio = 0
let chain_amp = 0

* ---------------------------------------------------------------- ratio, duty and current
* Cases 0 to 3 are 2.35 and 2.7 GHz, each at the high common mode and at
* 0.9 V. Case 0 runs beside the chain below, in its finer step, and the
* others take 50 steps an input cycle over 34 input cycles. Every case
* measures 8 output cycles from the 7th rising edge, which gave the ratio
* within 5e-5, the duty within 0.003% and the currents within 0.1% of
* 16 cycles at tt, ff and ss_cold.
let case_frequency = vector(4)
let case_cm = vector(4)
let case_frequency[0] = 2.35e9
let case_frequency[1] = 2.35e9
let case_frequency[2] = 2.7e9
let case_frequency[3] = 2.7e9
let case_cm[0] = high_cm
let case_cm[1] = 0.9
let case_cm[2] = high_cm
let case_cm[3] = 0.9
let case = 0
while case < 4
  let frequency = case_frequency[case]
  let cm = case_cm[case]
  alter @vsource_p[sin] = [ $&cm 0.3 $&frequency 0 0 0 ]
  alter @vsource_n[sin] = [ $&cm 0.3 $&frequency 0 0 180 ]

* ---------------------------------------------------------------- VCO, DILFD and divider, band 3
* Band 3 at 0.9 V puts the VCO near 5 GHz, and the step gives 50 points a
* cycle up to 5.4 GHz. The window opens at 16 ns, once the DILFD has locked
* and the output phase has settled, and spans 8 output cycles. The run also
* holds case 0.
  if case = 0
    tran 3.7p 24.5n 0 3.7p
    let c_first = -1
    let c_last = -1
    let c_vco_first = -1
    let c_vco_last = -1
    meas tran c_first when v(chain_out)=$&mid rise=1 td=16n
    meas tran c_last when v(chain_out)=$&mid rise=9 td=16n
    meas tran c_vco_first when v(vco_p)=v(vco_n) rise=1 td=$&c_first
    meas tran c_vco_last when v(vco_p)=v(vco_n) rise=33 td=$&c_first
    meas tran c_dilfd_low min v(dil_p) from=$&c_first to=$&c_last
    meas tran c_dilfd_high max v(dil_p) from=$&c_first to=$&c_last
    if c_first < 0 or c_last < 0 or c_vco_first < 0 or c_vco_last < 0
      echo "chain: edge not found"
      let chain_failures = 1
    else
      let vco_period = (c_vco_last - c_vco_first)/32
      let chain_ratio = 4*(c_last - c_first)/(c_vco_last - c_vco_first)
      let chain_amp = 1000*(c_dilfd_high - c_dilfd_low)/2
      let vco_ghz = 1e-9/vco_period
      echo "chain: VCO $&vco_ghz GHz, ratio $&chain_ratio"
    end
  else
    let step = 1/(50*frequency)
    let stop = 34/frequency
    tran $&step $&stop 0 $&step
  end

  let t_first = -1
  let t_last = -1
  let t_fall = -1
  let t_mid = -1
  let t_fall_mid = -1
  meas tran t_first when v(out)=$&mid rise=7
  meas tran t_last when v(out)=$&mid rise=15
  meas tran t_fall when v(out)=$&mid fall=1 td=$&t_first
  meas tran t_mid when v(out)=$&mid rise=11
  meas tran t_fall_mid when v(out)=$&mid fall=1 td=$&t_mid
  meas tran out_low min v(out) from=$&t_first to=$&t_last
  meas tran out_high max v(out) from=$&t_first to=$&t_last
  meas tran i_divider avg i(vdivider) from=$&t_first to=$&t_last
  meas tran i_convert avg i(vconvert) from=$&t_first to=$&t_last

  if t_first < 0 or t_last < 0 or t_fall < 0 or t_mid < 0 or t_fall_mid < 0
    echo "case $&frequency Hz at $&cm V: output edge not found"
    let failures = failures + 1
  else
    let period = (t_last - t_first)/8
    let ratio = (t_last - t_first)*frequency/8
    let duty = 50*((t_fall - t_first) + (t_fall_mid - t_mid))/period
    echo "case $&frequency Hz at $&cm V: ratio $&ratio duty $&duty %"
    if out_high < 0.9*supply or out_low > 0.1*supply
      echo "case $&frequency Hz at $&cm V: output not rail to rail"
      let failures = failures + 1
    end
    if abs(ratio - 2) > abs(worst_ratio - 2)
      let worst_ratio = ratio
    end
    if abs(duty - 50) > abs(worst_duty - 50)
      let worst_duty = duty
    end
    if -i_divider > worst_current
      let worst_current = -i_divider
    end
    if -i_convert > worst_convert
      let worst_convert = -i_convert
    end
  end
  destroy all
  let case = case + 1
end

* ---------------------------------------------------------------- sensitivity at 2.7 GHz
* Bisection on the source amplitude at the high common mode, since the
* coupling capacitors make the cases above independent of it. A trial
* divides when every output edge is found, the ratio is 2 within 0.1% and
* the output reaches both rails over 8 output cycles from the 4th rising
* edge. That window gave the same decisions at tt as 16 cycles from the 7th
* at the amplitudes either side of the threshold, in half the run.
let step = 1/(50*2.7e9)
let stop = 32/2.7e9
let passing = 0.3
let failing = 0
let passing_pin = 0
let trial = 0
while trial < 6
  let amplitude = (passing + failing)/2
  alter @vsource_p[sin] = [ $&high_cm $&amplitude 2.7e9 0 0 0 ]
  alter @vsource_n[sin] = [ $&high_cm $&amplitude 2.7e9 0 0 180 ]
  tran $&step $&stop 0 $&step

  let s_first = -1
  let s_last = -1
  let divides = 0
  meas tran s_first when v(out)=$&mid rise=4
  meas tran s_last when v(out)=$&mid rise=12
  if s_first > 0 and s_last > 0
    meas tran s_low min v(out) from=$&s_first to=$&s_last
    meas tran s_high max v(out) from=$&s_first to=$&s_last
    meas tran s_pin_low min v(in_p) from=$&s_first to=$&s_last
    meas tran s_pin_high max v(in_p) from=$&s_first to=$&s_last
    let s_ratio = (s_last - s_first)*2.7e9/8
    if abs(s_ratio - 2) < 0.002 and s_high > 0.9*supply and s_low < 0.1*supply
      let divides = 1
    end
  end
  if divides > 0
    let passing = amplitude
    let passing_pin = (s_pin_high - s_pin_low)/2
  else
    let failing = amplitude
  end
  let trial = trial + 1
  destroy all
end
if passing_pin = 0
  echo "sensitivity: no amplitude below 0.3 V divides"
  let search_failures = 1
else
  let min_amp = passing_pin
  echo "sensitivity: $&passing_pin V at the pin"
end

* ---------------------------------------------------------------- figures
if failures = 0
  let ratio_out = worst_ratio
  let duty_out = worst_duty
  let current_out = 1000*worst_current
  let convert_out = 1000*worst_convert
  echo "ratio = $&ratio_out"
  echo "out_duty_pct = $&duty_out"
  echo "current_ma = $&current_out"
  echo "convert_current_ma = $&convert_out"
else
  echo "$&failures cases failed, no figures printed"
end
if chain_failures = 0
  echo "ratio_dilfd = $&chain_ratio"
  echo "dilfd_amp_mv = $&chain_amp"
end
if failures = 0 and search_failures = 0
  let min_amp_out = 1000*min_amp
  echo "min_amp_mv = $&min_amp_out"
end
.endc

.end
