vco_tune   VCO tuning range, band overlap, gain and current
* ---------------------------------------------------------------------------
* vco_tune.sp   VCO tuning curves over the eight bands
* ---------------------------------------------------------------------------

.include spice/coil_vco.spice

* ---------------------------------------------------------------- supplies
vsupply  vdd       0  {vdd}
vfeed    vdd_feed  0  {vdd}

* ---------------------------------------------------------------- bias
xr_ibias vdd_feed ibias 0 sky130_fd_pr__res_high_po w=0.35 l=16.3     $ 50 uA into the reference diode at tt

* ---------------------------------------------------------------- controls
* Rewritten by the control section for every case.
vctrl_source  vctrl_source  0  0.9
rctrl         vctrl_source  vctrl  1k                                  $ loop filter output
vband2_source band2_source  0  0
vband1_source band1_source  0  0
vband0_source band0_source  0  0
rband2        band2_source  band2  1k                                  $ logic output
rband1        band1_source  band1  1k
rband0        band0_source  band0  1k

* ---------------------------------------------------------------- device under test
xvco   vdd 0 vctrl band2 band1 band0 tank_p tank_n ibias vco
xcoil  tank_p tank_n vdd coil_vco

* The DILFD injection network and the output buffer input, 150 fF a side in all
cload_p  tank_p  0  150f
cload_n  tank_n  0  150f

* A simulation starts the tank at its balanced point and stays there.
.ic v(tank_p)=1.9 v(tank_n)=1.7

.control
set num_threads=1
option method=trap
let supply = @vsupply[dc]
let low = 0.35
let high = supply - 0.35
let middle = supply/2

* 3.7 ps is 50 steps a cycle at 5.4 GHz. The amplitude must agree within 1%
* over two windows 6 ns apart, and 20 cycles are counted from 12 ns.
let step = 3.7e-12
let stop = 18e-9
let settle_tolerance = 0.01
let min_swing = 0.2

* ---------------------------------------------------------------- cases
* Cases 0 to 23 are the eight bands at the low, middle and high vctrl. Cases 24
* and 25 are band 3 at 50 mV either side of the middle, for the gain.
let cases = 26
let case_code = vector(cases)
let case_control = vector(cases)
let window = vector(3)
let window[0] = low
let window[1] = middle
let window[2] = high
let case = 0
while case lt 24
  let case_code[case] = floor(case/3)
  let case_control[case] = window[case - 3*floor(case/3)]
  let case = case + 1
end
let case_code[24] = 3
let case_code[25] = 3
let case_control[24] = middle - 0.05
let case_control[25] = middle + 0.05

* ---------------------------------------------------------------- results
let frequency = vector(cases)*0
let failures = 0
let peak = 0
let current = 0

* ---------------------------------------------------------------- runs
let case = 0
while case lt cases
  let code = case_code[case]
  let control = case_control[case]
  let bit2 = floor(code/4)
  let bit1 = floor((code - 4*bit2)/2)
  let bit0 = code - 4*bit2 - 2*bit1
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  alter vband2_source dc = $&level2
  alter vband1_source dc = $&level1
  alter vband0_source dc = $&level0
  alter vctrl_source dc = $&control
  tran $&step $&stop 0 $&step

  let differential = v(tank_p) - v(tank_n)
  let t_first = -1
  let t_last = -1
  let swing_early = -1
  let swing_late = -1
  let top_p = -1
  let top_n = -1
  let supply_current = 0
  meas tran t_first when differential=0 rise=1 td=12n
  meas tran t_last when differential=0 rise=21 td=12n
  meas tran swing_early pp differential from=11n to=12n
  meas tran swing_late pp differential from=17n to=18n
  meas tran top_p max v(tank_p) from=12n to=18n
  meas tran top_n max v(tank_n) from=12n to=18n
  meas tran supply_current avg i(vsupply) from=12n to=18n

  let started = swing_late gt min_swing
  let settled = abs(swing_late/swing_early - 1) lt settle_tolerance
  let counted = (t_first gt 0) and (t_last gt t_first)
  if started and settled and counted
    let frequency[case] = 20/(t_last - t_first)/1e9
    let peak = max(peak, max(top_p, top_n))
  else
    let failures = failures + 1
    echo "band $&code at vctrl $&control V: no settled oscillation, swing $&swing_early then $&swing_late V"
  end
  if (code eq 3) and (case eq 10)
    let current = -supply_current*1e3
  end
  let f_now = frequency[case]
  echo "band $&code at vctrl $&control V: $&f_now GHz"
  destroy
  let case = case + 1
end

* ---------------------------------------------------------------- figures
if failures eq 0
  let fmin = frequency[0]
  let fmax = frequency[0]
  let overlap = 1000
  let code = 0
  while code lt 8
    let upper = 3*code
    let fmin = min(fmin, frequency[upper])
    let fmax = max(fmax, frequency[upper+2])
    if code lt 7
      let lower = upper + 3
      let band_step = frequency[upper+1] - frequency[lower+1]
      let shared = frequency[lower+2] - frequency[upper]
      let overlap = min(overlap, 100*shared/band_step)
    end
    let code = code + 1
  end
  let kvco = (frequency[25] - frequency[24])*1e3/(case_control[25] - case_control[24])
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_min_pct = $&overlap"
  echo "kvco_mid_mhz_per_v = $&kvco"
  echo "vco_peak_v = $&peak"
  echo "vco_current_ma = $&current"
else
  echo "vco_tune: $&failures cases without a settled oscillation, no figures"
end
.endc

.end
