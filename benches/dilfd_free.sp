dilfd_free   DILFD free-running tracking error against the VCO
* ---------------------------------------------------------------------------
* dilfd_free.sp   DILFD free-running tracking error against the VCO
* ---------------------------------------------------------------------------

.include spice/coil_vco.spice
.include spice/coil_dilfd.spice
.csparam vdd_value = {vdd}

vdd      vdd  0  {vdd}

* ---------------------------------------------------------------- controls
* Vctrl and the band through 1 kohm, as from the loop filter and the logic.
* Each ibias is 50 uA from a res_high_po resistor.
vctrl    vctrl_drive  0  {vdd/2}
vband2   band2_drive  0  0
vband1   band1_drive  0  0
vband0   band0_drive  0  0
rctrl    vctrl_drive  vctrl  1k
rband2   band2_drive  band2  1k
rband1   band1_drive  band1  1k
rband0   band0_drive  band0  1k
xr_ibvco   vdd  ib_vco   0  sky130_fd_pr__res_high_po w=0.35 l=20
xr_ibdil   vdd  ib_dil   0  sky130_fd_pr__res_high_po w=0.35 l=20
xr_ibfree  vdd  ib_free  0  sky130_fd_pr__res_high_po w=0.35 l=20

* ---------------------------------------------------------------- VCO with its injected DILFD
xvco     vdd 0 vctrl band2 band1 band0 vco_p vco_n ib_vco vco
xlvco    vco_p vco_n vdd coil_vco
xdil     vdd 0 vco_p vco_n vctrl band2 band1 band0 dil_p dil_n dil_ct ib_dil dilfd
xldil    dil_p dil_n dil_ct coil_dilfd
* output buffer input, 70 fF a side
cbuf_p   vco_p  0  70f
cbuf_n   vco_n  0  70f
* CML divider clock input, 30 fF a side
ccml_p   dil_p  0  30f
ccml_n   dil_n  0  30f

* ---------------------------------------------------------------- free-running DILFD
* A copy on the same band and Vctrl, its injection inputs at the VCO tank's
* DC level, so it runs at its own frequency.
xfree    vdd 0 vdd vdd vctrl band2 band1 band0 free_p free_n free_ct ib_free dilfd
xlfree   free_p free_n free_ct coil_dilfd
cfree_p  free_p  0  30f
cfree_n  free_n  0  30f

* start-up kick for the three tanks
.ic v(vco_p)={vdd+0.1} v(vco_n)={vdd-0.1} v(dil_p)=1.0 v(dil_n)=0.8 v(free_p)=1.0 v(free_n)=0.8

.control
set num_threads=1
option method=trap

* ---------------------------------------------------------------- cases
* Band 0 at the top of the Vctrl window, band 4 in the middle and band 7 at
* the bottom give the highest, a central and the lowest VCO frequency. The
* VCO runs 11 ns to settle, then 30 of its cycles are compared with 15 of
* the free-running DILFD's, which must swing 0.2 V differential.
let vlo = 0.35
let vhi = vdd_value - 0.35
let case_band = vector(3)
let case_vctrl = vector(3)
let case_band[0] = 0
let case_band[1] = 4
let case_band[2] = 7
let case_vctrl[0] = vhi
let case_vctrl[1] = vdd_value/2
let case_vctrl[2] = vlo
let error = vector(3)
let found = 0

let k = 0
while k < 3
  let b = case_band[k]
  let vc = case_vctrl[k]
  let bit2 = floor(b/4)
  let bit1 = floor((b - 4*bit2)/2)
  let bit0 = b - 4*bit2 - 2*bit1
  let v2 = bit2*vdd_value
  let v1 = bit1*vdd_value
  let v0 = bit0*vdd_value
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  alter vctrl dc = $&vc
  tran 3.5p 19.5n 0 3.5p
  let vco_ta = -1
  let vco_tb = -1
  let div_ta = -1
  let div_tb = -1
  let free_ta = -1
  let free_tb = -1
  let free_pp = 0
  meas tran vco_ta when v(vco_p)=v(vco_n) rise=1 td=11n > /dev/null
  meas tran vco_tb when v(vco_p)=v(vco_n) rise=31 td=11n > /dev/null
  meas tran div_ta when v(dil_p)=v(dil_n) rise=1 td=11n > /dev/null
  meas tran div_tb when v(dil_p)=v(dil_n) rise=16 td=11n > /dev/null
  meas tran free_ta when v(free_p)=v(free_n) rise=1 td=11n > /dev/null
  meas tran free_tb when v(free_p)=v(free_n) rise=16 td=11n > /dev/null
  let free_d = v(free_p) - v(free_n)
  meas tran free_pp pp free_d from=11n to=19.5n > /dev/null
  let offset = 0
  let ratio = 0
  let counted = 0
  if (vco_ta > 0) and (vco_tb > vco_ta) and (free_ta > 0) and (free_tb > free_ta) and (free_pp > 0.2)
    let f_vco = 30/(vco_tb - vco_ta)
    let f_free = 15/(free_tb - free_ta)
    let offset = 100*(2*f_free/f_vco - 1)
    let counted = 1
    if (div_ta > 0) and (div_tb > div_ta)
      let ratio = f_vco*(div_tb - div_ta)/15
    end
    echo "band $&b vctrl $&vc: vco $&f_vco Hz, free DILFD $&f_free Hz, error $&offset %, injected ratio $&ratio"
  else
    echo "band $&b vctrl $&vc: no free-running oscillation counted, swing $&free_pp V"
  end
  set offset_value = $&offset
  set counted_value = $&counted
  setplot const
  let error[k] = $offset_value
  let found = found + $counted_value
  destroy all
  let k = k + 1
end

* ---------------------------------------------------------------- figures
* Nothing is printed unless the free-running DILFD was counted in every case.
if found = 3
  let worst = error[0]
  if abs(error[1]) > abs(worst)
    let worst = error[1]
  end
  if abs(error[2]) > abs(worst)
    let worst = error[2]
  end
  let e0 = error[0]
  let e4 = error[1]
  let e7 = error[2]
  echo tracking_band0_pct = $&e0
  echo tracking_band4_pct = $&e4
  echo tracking_band7_pct = $&e7
  echo tracking_worst_pct = $&worst
  let worst_abs = abs(worst)
  echo tracking_error_pct = $&worst_abs
else
  echo "dilfd_free: the free-running DILFD was counted in $&found of 3 cases, no figures"
end
.endc

.end
