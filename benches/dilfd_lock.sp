dilfd_lock   DILFD locking range, sine-driven at the VCO's measured swing
* ---------------------------------------------------------------------------
* dilfd_lock.sp   DILFD locking range at the band and Vctrl extremes
* ---------------------------------------------------------------------------

* Each .lib section below is a circuit, and benches/deckrun.py writes it out
* with the corner's header and cells. The control section measures the VCO
* first and then loads the sine-driven DILFD in its place, so a stopped tank
* never costs device evaluations.

.include spice/bias.spice
.include spice/vco.spice
.include spice/coil_vco.spice
.include spice/coil_dilfd.spice

* ---------------------------------------------------------------- controls and bias
* Vctrl, the band and the bias enable through 1 kohm, as from the loop filter
* and the logic, shared by the VCO and the DILFDs as in the loop. The bias
* block feeds the VCO and the sine-driven DILFD as in the loop, and its output
* buffer reference feeds the VCO's load DILFD. Outputs that a circuit leaves
* unused go into diodes like their consumers' inputs.
.lib common
.csparam vdd_value = {vdd}
vdd      vdd  0  {vdd}

vctrl    vctrl_drive  0  {vdd/2}
vband2   band2_drive  0  0
vband1   band1_drive  0  0
vband0   band0_drive  0  0
ven      en_drive     0  {vdd}
rctrl    vctrl_drive  vctrl  1k
rband2   band2_drive  band2  1k
rband1   band1_drive  band1  1k
rband0   band0_drive  band0  1k
ren      en_drive     en     1k

xbias    vdd 0 en ib_vco ib_div ib_cml ib_load icp_ref bias
xm_cml   ib_cml   ib_cml   0  0  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pump  icp_ref  icp_ref  0  0  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
.endl common

* ---------------------------------------------------------------- VCO with its loads
* The VCO is loaded as in the loop, by a DILFD's injection inputs and the
* output buffer's input, so that its swing and common mode can be measured.
* The probe is open in every transient. In the AC run it drives 1 A across the
* tank, so the tank's differential impedance reads directly in volts.
.lib vco_loaded
xvco     vdd 0 vctrl band2 band1 band0 vco_p vco_n ib_vco vco
xlvco    vco_p vco_n vdd coil_vco
xload    vdd 0 vco_p vco_n vctrl band2 band1 band0 load_p load_n load_ct ib_load dilfd
xlload   load_p load_n load_ct coil_dilfd
* output buffer input, 70 fF a side
cbuf_p   vco_p   0  70f
cbuf_n   vco_n   0  70f
* CML divider clock input, 30 fF a side
cload_p  load_p  0  30f
cload_n  load_n  0  30f

iprobe   vco_n  vco_p  dc 0  ac 1

* sine-driven DILFD's bias input
xm_div   ib_div   ib_div   0  0  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up kick for both tanks
.ic v(vco_p)={vdd+0.1} v(vco_n)={vdd-0.1} v(load_p)=1.0 v(load_n)=0.8
.endl vco_loaded

* ---------------------------------------------------------------- sine-driven DILFD
* The sine stands for the VCO tank as seen from the injection inputs. Its common
* mode, amplitude and source resistance are set from the VCO's own runs. Its AC
* drive is used only to measure the inputs' loss of swing.
.lib sine_driven
vsine_p  sine_p  0  dc {vdd} ac 1      sin({vdd} 0 4.9e9)
vsine_n  sine_n  0  dc {vdd} ac 1 180  sin({vdd} 0 4.9e9)
rsine_p  sine_p  inj_p  125
rsine_n  sine_n  inj_n  125

xdiv     vdd 0 inj_p inj_n vctrl band2 band1 band0 div_p div_n div_ct ib_div dilfd
xldiv    div_p div_n div_ct coil_dilfd
* CML divider clock input, 30 fF a side
cdiv_p   div_p   0  30f
cdiv_n   div_n   0  30f

* bias inputs of the VCO and its load DILFD
xm_vco   ib_vco   ib_vco   0  0  sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_load  ib_load  ib_load  0  0  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up kick
.ic v(div_p)=1.0 v(div_n)=0.8
.endl sine_driven

.control
set num_threads=1
source vco_loaded.cir
option method=trap

* ---------------------------------------------------------------- settings
* Band 7 at the bottom of the Vctrl window gives the lowest frequency, band 0
* at the top the highest.
let vlo = 0.35
let vhi = vdd_value - 0.35
let setting_band = vector(2)
let setting_vctrl = vector(2)
let setting_band[0] = 7
let setting_band[1] = 0
let setting_vctrl[0] = vlo
let setting_vctrl[1] = vhi

* ---------------------------------------------------------------- search
* Each side is bisected over 0 to 16% of twice f0 in four steps, so a range
* reads to 1%, and a side that locks at every step reads 15%. A run locks when
* the DILFD swings 0.2 V differential and its rising crossings, sampled every
* fifth cycle over 15 cycles after 12 ns, stay within 0.02 of a cycle of half
* the input's period. A 10-cycle window passed a point that slips slowly.
* Near an edge the DILFD can take over 10 ns to pull in, and one still pulling
* in counts as unlocked, so each range is a lower bound. The VCO runs take
* 3.5 ps steps, 50 a cycle at 5.7 GHz.
let top = 0.16
let steps = 4
let bound = 0.02
let min_swing = 0.2
let settle = 12e-9
let vco_step = 3.5e-12
let vco_stop = 12e-9
let vco_settled = 0.01

let f_vco = vector(2)
let amplitude = vector(2)
let common = vector(2)
let r_tank = vector(2)
let measured = 0*vector(2)
let gain = vector(2)
let f0 = vector(2)
let range_low = vector(2)
let range_high = vector(2)
let found = 0

let s = 0
while s lt 2
  let b = setting_band[s]
  let vc = setting_vctrl[s]
  let bit2 = floor(b/4)
  let bit1 = floor((b - 4*bit2)/2)
  let bit0 = b - 4*bit2 - 2*bit1
  let v2 = bit2*vdd_value
  let v1 = bit1*vdd_value
  let v0 = bit0*vdd_value

* ---------------------------------------------------------------- VCO swing and common mode
* The VCO swing must agree within 1% at 8 and 11 ns, and 10 of its cycles
* from 9 ns are measured.
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  alter vctrl dc = $&vc
  alter ven dc = $&vdd_value
  tran $&vco_step $&vco_stop 0 $&vco_step
  let vco_d = v(vco_p) - v(vco_n)
  let vco_cm = (v(vco_p) + v(vco_n))/2
  let vco_ta = -1
  let vco_tb = -1
  let vco_pp = 0
  let vco_avg = 0
  let vco_early = 0
  let vco_late = -1
  meas tran vco_ta when vco_d=0 rise=1 td=9n > /dev/null
  meas tran vco_tb when vco_d=0 rise=11 td=9n > /dev/null
  meas tran vco_early pp vco_d from=8n to=9n > /dev/null
  meas tran vco_late pp vco_d from=11n to=12n > /dev/null
  let fv = 0
  if (vco_ta gt 0) and (vco_tb gt vco_ta) and (vco_early gt min_swing)
    meas tran vco_pp pp vco_d from=$&vco_ta to=$&vco_tb > /dev/null
    meas tran vco_avg avg vco_cm from=$&vco_ta to=$&vco_tb > /dev/null
    if abs(vco_late/vco_early - 1) lt vco_settled
      let fv = 10/(vco_tb - vco_ta)
    end
  end
  set fv_value = $&fv
  set pp_value = $&vco_pp
  set cm_value = $&vco_avg
  setplot const
  destroy all
  let f_vco[s] = $fv_value
  let amplitude[s] = $pp_value/4
  let common[s] = $cm_value

* ---------------------------------------------------------------- tank resistance
* With the bias disabled the VCO's pair is off, and the differential
* impedance of the loaded tank at the VCO's frequency gives its parallel loss
* resistance.
  if f_vco[s] > 0
    alter ven dc = 0
    let fv = f_vco[s]
    ac lin 1 $&fv $&fv
    let z_tank = v(vco_p) - v(vco_n)
    let r_parallel = 1/real(1/z_tank)
    set r_value = $&r_parallel
    setplot const
    destroy all
    let r_tank[s] = $r_value
    let measured[s] = 1
    let amp = amplitude[s]
    let cm = common[s]
    let rt = r_tank[s]
    echo "band $&b vctrl $&vc: vco $&fv Hz, $&amp V a side about $&cm V, tank $&rt ohm differential"
  else
    echo "band $&b vctrl $&vc: VCO not counted"
  end
  let s = s + 1
end

* ---------------------------------------------------------------- sine-driven DILFD
* The VCO and its load DILFD leave, and the sine-driven DILFD takes their
* place on the same controls and bias.
remcirc
source sine_driven.cir
option method=trap

let s = 0
while s lt 2
  let b = setting_band[s]
  let vc = setting_vctrl[s]
  let bit2 = floor(b/4)
  let bit1 = floor((b - 4*bit2)/2)
  let bit0 = b - 4*bit2 - 2*bit1
  let v2 = bit2*vdd_value
  let v1 = bit1*vdd_value
  let v0 = bit0*vdd_value
  let good = measured[s]

* ---------------------------------------------------------------- free-running frequency
* Each side of the sine takes half the tank resistance, the injection inputs
* rest at the VCO's common mode with no sine, and the DILFD is counted over
* 10 cycles from 6 ns.
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  alter vctrl dc = $&vc
  let r_side = r_tank[s]/2
  alter rsine_p = $&r_side
  alter rsine_n = $&r_side
  let cm = common[s]
  alter @vsine_p[sin] = [ $&cm 0 4.9e9 ]
  alter @vsine_n[sin] = [ $&cm 0 4.9e9 ]
  if good = 1
    let fv = f_vco[s]
    let ts = 1/fv/50
    let stop = 6e-9 + 11.5*2/fv
    tran $&ts $&stop 0 $&ts
    let div_d = v(div_p) - v(div_n)
    let free_ta = -1
    let free_tb = -1
    let free_pp = 0
    meas tran free_ta when div_d=0 rise=1 td=6n > /dev/null
    meas tran free_tb when div_d=0 rise=11 td=6n > /dev/null
    meas tran free_pp pp div_d from=6n to=$&stop > /dev/null
    let free = 0
    if (free_ta gt 0) and (free_tb gt free_ta) and (free_pp gt min_swing)
      let free = 10/(free_tb - free_ta)
    end
    set f0_value = $&free
    setplot const
    destroy all
    let f0[s] = $f0_value
    if f0[s] = 0
      let good = 0
    end
  end

* ---------------------------------------------------------------- drive calibration
* The source resistance with the inputs' own capacitance loses part of the
* swing, so the source is raised until the inputs swing as the VCO tank does.
* The loss is taken from an AC run at twice f0 with the DILFD biased.
  if good = 1
    let fc = 2*f0[s]
    ac lin 1 $&fc $&fc
    let inj_ac = v(inj_p) - v(inj_n)
    let gain_ac = mag(inj_ac)/2
    set gain_value = $&gain_ac
    setplot const
    destroy all
    let gain[s] = $gain_value
    let src = amplitude[s]/gain[s]

    let f_free = f0[s]
    let g = gain[s]
    echo "band $&b vctrl $&vc: DILFD f0 $&f_free Hz, source $&src V a side, input gain $&g"

* ---------------------------------------------------------------- bisection
    let dir = -1
    while dir lt 2
      let x_ok = 0
      let x_bad = top
      let iter = 0
      while iter lt steps
        let x = (x_ok + x_bad)/2
        let fin = fc*(1 + dir*x)
        let src_n = -src
        alter @vsine_p[sin] = [ $&cm $&src $&fin ]
        alter @vsine_n[sin] = [ $&cm $&src_n $&fin ]
        let ts = 1/fin/50
        let period = 2/fin
        let stop = settle + 16.5*period
        tran $&ts $&stop 0 $&ts
        let div_d = v(div_p) - v(div_n)
        let lock_t1 = -1
        let lock_t6 = -1
        let lock_t11 = -1
        let lock_t16 = -1
        let lock_pp = 0
        meas tran lock_t1 when div_d=0 rise=1 td=$&settle > /dev/null
        meas tran lock_t6 when div_d=0 rise=6 td=$&settle > /dev/null
        meas tran lock_t11 when div_d=0 rise=11 td=$&settle > /dev/null
        meas tran lock_t16 when div_d=0 rise=16 td=$&settle > /dev/null
        meas tran lock_pp pp div_d from=$&settle to=$&stop > /dev/null
        let locked = 0
        if (lock_t1 gt 0) and (lock_t6 gt lock_t1) and (lock_t11 gt lock_t6) and (lock_t16 gt lock_t11)
          let e6 = abs((lock_t6 - lock_t1)/period - 5)
          let e11 = abs((lock_t11 - lock_t1)/period - 10)
          let e16 = abs((lock_t16 - lock_t1)/period - 15)
          if (e6 lt bound) and (e11 lt bound) and (e16 lt bound) and (lock_pp gt min_swing)
            let locked = 1
          end
        end
        set locked_value = $&locked
        setplot const
        destroy all
        echo "band $&b side $&dir offset $&x: locked $locked_value"
        if $locked_value = 1
          let x_ok = x
        else
          let x_bad = x
        end
        let iter = iter + 1
      end
      if dir lt 0
        let range_low[s] = 100*x_ok
      else
        let range_high[s] = 100*x_ok
      end
      let dir = dir + 2
    end
    let found = found + 1
  else
    echo "band $&b vctrl $&vc: VCO or free-running DILFD not counted"
  end
  let s = s + 1
end

* ---------------------------------------------------------------- figures
* Nothing is printed unless both settings were measured.
if found = 2
  let least = range_low[0]
  if range_high[0] lt least
    let least = range_high[0]
  end
  if range_low[1] lt least
    let least = range_low[1]
  end
  if range_high[1] lt least
    let least = range_high[1]
  end
  let f0_band7 = f0[0]/1e9
  let f0_band0 = f0[1]/1e9
  let low_band7 = range_low[0]
  let high_band7 = range_high[0]
  let low_band0 = range_low[1]
  let high_band0 = range_high[1]
  let amp_band7 = amplitude[0]
  let amp_band0 = amplitude[1]
  let cm_band7 = common[0]
  let cm_band0 = common[1]
  let r_band7 = r_tank[0]
  let r_band0 = r_tank[1]
  echo f0_band7_ghz = $&f0_band7
  echo f0_band0_ghz = $&f0_band0
  echo range_low_band7_pct = $&low_band7
  echo range_high_band7_pct = $&high_band7
  echo range_low_band0_pct = $&low_band0
  echo range_high_band0_pct = $&high_band0
  echo vco_amplitude_band7_v = $&amp_band7
  echo vco_amplitude_band0_v = $&amp_band0
  echo vco_common_band7_v = $&cm_band7
  echo vco_common_band0_v = $&cm_band0
  echo tank_ohms_band7 = $&r_band7
  echo tank_ohms_band0 = $&r_band0
  echo range_min_pct = $&least
else
  echo "dilfd_lock: $&found of 2 settings measured, no figures"
end
.endc

.end
