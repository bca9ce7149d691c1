dilfd_track   DILFD division range with tracking, and its locking range
* ---------------------------------------------------------------------------
* dilfd_track.sp   VCO-driven DILFD range and sine-driven locking range
* ---------------------------------------------------------------------------

* Each .lib section below is a circuit, and benches/deckrun.py writes it out
* with the corner's header and cells. The control section loads one circuit
* at a time, so a stopped tank never costs device evaluations.

.include spice/coil_vco.spice
.include spice/coil_dilfd.spice

* ---------------------------------------------------------------- controls
* Vctrl and the band through 1 kohm, as from the loop filter and the logic.
.lib common
.csparam vdd_value = {vdd}
vdd      vdd  0  {vdd}
vctrl    vctrl_drive  0  {vdd/2}
vband2   band2_drive  0  0
vband1   band1_drive  0  0
vband0   band0_drive  0  0
rctrl    vctrl_drive  vctrl  1k
rband2   band2_drive  band2  1k
rband1   band1_drive  band1  1k
rband0   band0_drive  band0  1k
.endl common

* ---------------------------------------------------------------- tracking pair
* The VCO drives the DILFD, both on the same band code and Vctrl. Each ibias
* is 50 uA from a res_high_po resistor.
.lib tracking_pair
xr_ibvco  vdd  ib_vco  0  sky130_fd_pr__res_high_po w=0.35 l=20
xr_ibdil  vdd  ib_dil  0  sky130_fd_pr__res_high_po w=0.35 l=20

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

* start-up kick for both tanks
.ic v(vco_p)={vdd+0.1} v(vco_n)={vdd-0.1} v(dil_p)=1.0 v(dil_n)=0.8
.endl tracking_pair

* ---------------------------------------------------------------- sine-driven DILFD
* A differential sine at the VCO tank's common mode, through 120 ohm a side
* (the VCO tank's resistance at resonance), stands for the VCO. It is silent
* until the control section sets its amplitude and frequency.
.lib sine_driven
vsine_p  sine_p  0  dc {vdd} sin({vdd} 0 4.7e9)
vsine_n  sine_n  0  dc {vdd} sin({vdd} 0 4.7e9)
rsine_p  sine_p  inj_p  120
rsine_n  sine_n  inj_n  120
xr_ibdil  vdd  ib_dil  0  sky130_fd_pr__res_high_po w=0.35 l=20

xdil     vdd 0 inj_p inj_n vctrl band2 band1 band0 dil_p dil_n dil_ct ib_dil dilfd
xldil    dil_p dil_n dil_ct coil_dilfd

* output buffer input, 70 fF a side
cbuf_p   inj_p  0  70f
cbuf_n   inj_n  0  70f
* CML divider clock input, 30 fF a side
ccml_p   dil_p  0  30f
ccml_n   dil_n  0  30f

* start-up kick
.ic v(dil_p)=1.0 v(dil_n)=0.8
.endl sine_driven

.control
set num_threads=1
source tracking_pair.cir
option method=trap

* ---------------------------------------------------------------- settings
* A point divides when the DILFD runs at exactly half the input over the
* window (to 3e-4) and still swings 0.2 V differential.
let vlo = 0.35
let vhi = vdd_value - 0.35
let tol = 3e-4
let min_swing = 0.2
let f_mid = 4.9e9
let targets = vector(2)
let targets[0] = 4.7e9
let targets[1] = 5.1e9

let fv_lo = vector(8)
let fv_hi = vector(8)
let ok_lo = vector(8)
let ok_hi = vector(8)
let peak = 0
let dead = 0
let centre_ok = 0

* ---------------------------------------------------------------- tracking sweep
* Every band at both ends of the Vctrl window. The VCO runs 11 ns to settle,
* then 30 of its cycles are compared with 15 of the DILFD's.
let b = 0
while b < 8
  let bit2 = floor(b/4)
  let bit1 = floor((b - 4*bit2)/2)
  let bit0 = b - 4*bit2 - 2*bit1
  let v2 = bit2*vdd_value
  let v1 = bit1*vdd_value
  let v0 = bit0*vdd_value
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  let side = 0
  while side < 2
    let vc = vlo + side*(vhi - vlo)
    alter vctrl dc = $&vc
    tran 3.5p 19.5n 0 3.5p
    let vco_ta = -1
    let vco_tb = -1
    let div_ta = -1
    let div_tb = -1
    let div_pp = 0
    let vco_max = 0
    meas tran vco_ta when v(vco_p)=v(vco_n) rise=1 td=11n
    meas tran vco_tb when v(vco_p)=v(vco_n) rise=31 td=11n
    meas tran div_ta when v(dil_p)=v(dil_n) rise=1 td=11n
    meas tran div_tb when v(dil_p)=v(dil_n) rise=16 td=11n
    let dil_d = v(dil_p) - v(dil_n)
    meas tran div_pp pp dil_d from=11n to=19.5n
    meas tran vco_max max v(vco_p) from=11n to=19.5n
    let fv = 0
    let good = 0
    if vco_tb > vco_ta
      if vco_ta > 0
        let fv = 30/(vco_tb - vco_ta)
      end
    end
    if div_tb > div_ta
      if div_ta > 0
        let fd = 15/(div_tb - div_ta)
        let err = abs(fv/(2*fd) - 1)
        if err < tol
          if div_pp > min_swing
            let good = 1
          end
        end
      end
    end
    set fv_val = $&fv
    set good_val = $&good
    set max_val = $&vco_max
    echo "track band $&b vctrl $&vc vco $&fv divides $&good peak $&vco_max"
    setplot const
    if $fv_val = 0
      let dead = 1
    end
    if $max_val > peak
      let peak = $max_val
    end
    if side = 0
      let fv_lo[b] = $fv_val
      let ok_lo[b] = $good_val
    else
      let fv_hi[b] = $fv_val
      let ok_hi[b] = $good_val
    end
    destroy all
    let side = side + 1
  end
  let b = b + 1
end

* ---------------------------------------------------------------- contiguous span
* Points that fail bound the span from below and above 4.9 GHz; the span is
* every dividing point between those bounds.
let fail_below = 0
let fail_above = 1e12
let b = 0
while b < 8
  if ok_lo[b] = 0
    if fv_lo[b] < f_mid
      if fv_lo[b] > fail_below
        let fail_below = fv_lo[b]
      end
    else
      if fv_lo[b] < fail_above
        let fail_above = fv_lo[b]
      end
    end
  end
  if ok_hi[b] = 0
    if fv_hi[b] < f_mid
      if fv_hi[b] > fail_below
        let fail_below = fv_hi[b]
      end
    else
      if fv_hi[b] < fail_above
        let fail_above = fv_hi[b]
      end
    end
  end
  let b = b + 1
end
let fin_min = 1e12
let fin_max = 0
let b = 0
while b < 8
  if ok_lo[b] = 1
    if fv_lo[b] > fail_below
      if fv_lo[b] < fail_above
        if fv_lo[b] < fin_min
          let fin_min = fv_lo[b]
        end
        if fv_lo[b] > fin_max
          let fin_max = fv_lo[b]
        end
      end
    end
  end
  if ok_hi[b] = 1
    if fv_hi[b] > fail_below
      if fv_hi[b] < fail_above
        if fv_hi[b] < fin_min
          let fin_min = fv_hi[b]
        end
        if fv_hi[b] > fin_max
          let fin_max = fv_hi[b]
        end
      end
    end
  end
  let b = b + 1
end

* ---------------------------------------------------------------- lock points
* For each target the band that holds it nearest the middle of its Vctrl
* span is taken, and Vctrl is found by two secant steps on the real VCO. The
* VCO's frequency and node amplitude there set the sine-driven runs.
let lock_band = vector(2)
let lock_vctrl = vector(2)
let lock_fc = vector(2)
let lock_amp = vector(2)
let lock_point = 0*vector(2)
let t = 0
while t < 2
  let ft = targets[t]
  let best = -1
  let score = 1
  let b = 0
  while b < 8
    let span = fv_hi[b] - fv_lo[b]
    if abs(span) > 1e6
      let pos = (ft - fv_lo[b])/span
      if pos >= 0
        if pos <= 1
          if abs(pos - 0.5) < score
            let score = abs(pos - 0.5)
            let best = b
          end
        end
      end
    end
    let b = b + 1
  end

  if best >= 0
    let bit2 = floor(best/4)
    let bit1 = floor((best - 4*bit2)/2)
    let bit0 = best - 4*bit2 - 2*bit1
    let v2 = bit2*vdd_value
    let v1 = bit1*vdd_value
    let v0 = bit0*vdd_value
    alter vband2 dc = $&v2
    alter vband1 dc = $&v1
    alter vband0 dc = $&v0

*   secant on Vctrl, starting from the band's two ends
    let va = vlo
    let fa = fv_lo[best]
    let vb = vhi
    let fb = fv_hi[best]
    let step = 0
    while step < 2
      let vc = va + (ft - fa)*(vb - va)/(fb - fa)
      alter vctrl dc = $&vc
      tran 3.5p 19.5n 0 3.5p
      let vco_ta = -1
      let vco_tb = -1
      let vco_pp = 0
      let vco_max = 0
      meas tran vco_ta when v(vco_p)=v(vco_n) rise=1 td=11n
      meas tran vco_tb when v(vco_p)=v(vco_n) rise=31 td=11n
      meas tran vco_pp pp v(vco_p) from=11n to=19.5n
      meas tran vco_max max v(vco_p) from=11n to=19.5n
      let fv = 0
      if vco_tb > vco_ta
        if vco_ta > 0
          let fv = 30/(vco_tb - vco_ta)
        end
      end
      set fv_val = $&fv
      set vc_val = $&vc
      set amp_val = $&vco_pp
      set max_val = $&vco_max
      setplot const
      if $fv_val = 0
        let dead = 1
      end
      if $max_val > peak
        let peak = $max_val
      end
      if abs($fv_val - fb) < abs($fv_val - fa)
        let va = $vc_val
        let fa = $fv_val
      else
        let vb = $vc_val
        let fb = $fv_val
      end
      destroy all
      let step = step + 1
    end
    let fc = $fv_val
    let vc = $vc_val
    let amp = $amp_val/2
    echo "target $&ft band $&best vctrl $&vc vco $&fc amplitude $&amp"
    let lock_band[t] = best
    let lock_vctrl[t] = vc
    let lock_fc[t] = fc
    let lock_amp[t] = amp
    let lock_point[t] = 1
  end
  let t = t + 1
end

* ---------------------------------------------------------------- locking range
* The sine-driven DILFD is loaded in place of the tracking pair. Each side
* is searched by bisection to 0.5% after the centre, and a side that divides
* over the whole search reads 15.5, its top.
remcirc
source sine_driven.cir
option method=trap

let lock_pct = vector(4)
let lock_found = 0*vector(4)
let t = 0
while t < 2
  let ft = targets[t]
  if lock_point[t] = 1
    let best = lock_band[t]
    let bit2 = floor(best/4)
    let bit1 = floor((best - 4*bit2)/2)
    let bit0 = best - 4*bit2 - 2*bit1
    let v2 = bit2*vdd_value
    let v1 = bit1*vdd_value
    let v0 = bit0*vdd_value
    alter vband2 dc = $&v2
    alter vband1 dc = $&v1
    alter vband0 dc = $&v0
    let vc = lock_vctrl[t]
    alter vctrl dc = $&vc
    let fc = lock_fc[t]
    let amp = lock_amp[t]

*   first run scales the source to the VCO's node amplitude
    let src_n = -amp
    alter @vsine_p[sin] = [ $&vdd_value $&amp $&fc ]
    alter @vsine_n[sin] = [ $&vdd_value $&src_n $&fc ]
    let ts = 1/fc/50
    tran $&ts 24.5n 0 $&ts
    let inj_pp = 0
    meas tran inj_pp pp v(inj_p) from=16n to=24.5n
    set inj_val = $&inj_pp
    setplot const
    let src = amp*amp/($inj_val/2)
    destroy all

*   centre, then bisection on each side
    let dir = -1
    while dir < 2
      let x_ok = 0
      let x_bad = 0.16
      let iter = 0
      if dir > 0
        let iter = 1
        if centre_ok = 0
          let x_bad = 0
          let iter = 6
        end
      end
      while iter < 6
        if iter = 0
          let x = 0
        else
          let x = (x_ok + x_bad)/2
        end
        let fin = fc*(1 + dir*x)
        let src_n = -src
        alter @vsine_p[sin] = [ $&vdd_value $&src $&fin ]
        alter @vsine_n[sin] = [ $&vdd_value $&src_n $&fin ]
        let ts = 1/fin/50
        tran $&ts 24.5n 0 $&ts
        let lock_ta = -1
        let lock_tb = -1
        let lock_pp = 0
        meas tran lock_ta when v(dil_p)=v(dil_n) rise=1 td=16n
        meas tran lock_tb when v(dil_p)=v(dil_n) rise=16 td=16n
        let dil_d = v(dil_p) - v(dil_n)
        meas tran lock_pp pp dil_d from=16n to=24.5n
        let good = 0
        if lock_tb > lock_ta
          if lock_ta > 0
            let err = abs(15/(lock_tb - lock_ta)/(fin/2) - 1)
            if err < tol
              if lock_pp > min_swing
                let good = 1
              end
            end
          end
        end
        set good_val = $&good
        setplot const
        echo "lock target $&ft side $&dir offset $&x divides $good_val"
        if iter = 0
          let centre_ok = $good_val
          if centre_ok = 0
            let x_bad = 0
            let iter = 6
          end
        else
          if $good_val = 1
            let x_ok = x
          else
            let x_bad = x
          end
        end
        destroy all
        let iter = iter + 1
      end
      let k = 2*t + (dir + 1)/2
      let lock_pct[k] = 100*x_ok
      let lock_found[k] = 1
      let dir = dir + 2
    end
  end
  let t = t + 1
end

* ---------------------------------------------------------------- figures
* Nothing is printed for a figure whose runs did not find it.
if dead = 0
  if fin_max > 0
    let fin_min_ghz = fin_min/1e9
    let fin_max_ghz = fin_max/1e9
    echo fin_min_ghz = $&fin_min_ghz
    echo fin_max_ghz = $&fin_max_ghz
  end
  let lo_4p7 = lock_pct[0]
  let hi_4p7 = lock_pct[1]
  let lo_5p1 = lock_pct[2]
  let hi_5p1 = lock_pct[3]
  if lock_found[0] = 1
    echo lock_lo_4p7_pct = $&lo_4p7
    echo lock_hi_4p7_pct = $&hi_4p7
  end
  if lock_found[2] = 1
    echo lock_lo_5p1_pct = $&lo_5p1
    echo lock_hi_5p1_pct = $&hi_5p1
  end
  echo vco_peak_v = $&peak
end
.endc

.end
