vctrl_ac   Vctrl port network of both tanks, 100 kHz to 100 MHz
* ---------------------------------------------------------------------------
* vctrl_ac.sp   Vctrl load and tuning-node transfer of both tanks
* ---------------------------------------------------------------------------

.include spice/coil_vco.spice
.include spice/coil_dilfd.spice
.csparam vdd_value = {vdd}

* ---------------------------------------------------------------- supply and controls
vdd      vdd    0  {vdd}
vctrl    vctrl  0  dc {vdd/2} ac 1
* band 4, the middle of the bank
vband2   band2_drive  0  {vdd}
vband1   band1_drive  0  0
vband0   band0_drive  0  0
rband2   band2_drive  band2  1k
rband1   band1_drive  band1  1k
rband0   band0_drive  band0  1k

* ---------------------------------------------------------------- bias references
* 50 uA each from vdd through res_high_po, into a diode near 0.9 V
xr_ibvco  vdd  ib_vco    0  sky130_fd_pr__res_high_po w=0.35 l=20
xr_ibdil  vdd  ib_dilfd  0  sky130_fd_pr__res_high_po w=0.35 l=20

* ---------------------------------------------------------------- VCO and DILFD
xvco     vdd 0 vctrl band2 band1 band0 vco_p vco_n ib_vco vco
xlvco    vco_p vco_n vdd coil_vco
xdilfd   vdd 0 vco_p vco_n vctrl band2 band1 band0 dil_p dil_n dil_ct ib_dilfd dilfd
xldilfd  dil_p dil_n dil_ct coil_dilfd

* ---------------------------------------------------------------- next-stage loads
* output buffer input, 70 fF a side
cbuf_p   vco_p  0  70f
cbuf_n   vco_n  0  70f
* CML divider clock input, 30 fF a side
ccml_p   dil_p  0  30f
ccml_n   dil_n  0  30f

.control
set num_threads=1

* ---------------------------------------------------------------- settings
* Vctrl at the low end, the middle and the high end of the pump's window.
* The sweep has 20 points a decade, so 1 MHz is a grid point and 2.5 and
* 20 MHz are interpolated between points 12% apart.
let points = vector(3)
let points[0] = 0.35
let points[1] = vdd_value/2
let points[2] = vdd_value - 0.35
let load = vector(3)
let vco_gain_a = vector(3)
let vco_phase_a = vector(3)
let vco_gain_b = vector(3)
let vco_phase_b = vector(3)
let dil_gain_a = vector(3)
let dil_phase_a = vector(3)
let dil_gain_b = vector(3)
let dil_phase_b = vector(3)
let vco_pole = vector(3)
let dil_pole = vector(3)
let missing = 0

* ---------------------------------------------------------------- sweeps
let k = 0
while k < 3
  let vc = points[k]
  alter vctrl dc = $&vc
  ac dec 20 100k 100meg

  let cload = imag(-i(vctrl))/(2*pi*frequency)*1e12
  let vco_mag = mag(v(xvco.vtune))
  let vco_deg = cph(v(xvco.vtune))*180/pi
  let dil_mag = mag(v(xdilfd.vtune))
  let dil_deg = cph(v(xdilfd.vtune))*180/pi
  let c1m = -1
  let va = -1
  let pa = 1
  let vb = -1
  let pb = 1
  let da = -1
  let qa = 1
  let db = -1
  let qb = 1
  let fv = -1
  let fd = -1
  meas ac c1m find cload at=1e6 > /dev/null
  meas ac va find vco_mag at=2.5e6 > /dev/null
  meas ac pa find vco_deg at=2.5e6 > /dev/null
  meas ac vb find vco_mag at=20e6 > /dev/null
  meas ac pb find vco_deg at=20e6 > /dev/null
  meas ac da find dil_mag at=2.5e6 > /dev/null
  meas ac qa find dil_deg at=2.5e6 > /dev/null
  meas ac db find dil_mag at=20e6 > /dev/null
  meas ac qb find dil_deg at=20e6 > /dev/null
  meas ac fv when vco_mag=0.7071 fall=1 > /dev/null
  meas ac fd when dil_mag=0.7071 fall=1 > /dev/null
  if (c1m le 0) or (va le 0) or (vb le 0) or (da le 0) or (db le 0) or (pa gt 0) or (pb gt 0) or (qa gt 0) or (qb gt 0)
    let missing = missing + 1
  end
  set c1m_val = $&c1m
  set va_val = $&va
  set pa_val = $&pa
  set vb_val = $&vb
  set pb_val = $&pb
  set da_val = $&da
  set qa_val = $&qa
  set db_val = $&db
  set qb_val = $&qb
  set fv_val = $&fv
  set fd_val = $&fd
  set missing_val = $&missing
  echo "vctrl $&vc V: load $&c1m pF at 1 MHz, vco tune $&va $&pa deg at 2.5 MHz, $&vb $&pb deg at 20 MHz"
  echo "vctrl $&vc V: dilfd tune $&da $&qa deg at 2.5 MHz, $&db $&qb deg at 20 MHz, -3 dB at $&fv and $&fd Hz"
  setplot const
  let load[k] = $c1m_val
  let vco_gain_a[k] = $va_val
  let vco_phase_a[k] = $pa_val
  let vco_gain_b[k] = $vb_val
  let vco_phase_b[k] = $pb_val
  let dil_gain_a[k] = $da_val
  let dil_phase_a[k] = $qa_val
  let dil_gain_b[k] = $db_val
  let dil_phase_b[k] = $qb_val
  let vco_pole[k] = $fv_val
  let dil_pole[k] = $fd_val
  let missing = $missing_val
  destroy all
  let k = k + 1
end

* ---------------------------------------------------------------- figures
* Nothing is printed when a sweep lost one of its points.
if missing = 0
  let c = load[0]
  let g1 = vco_gain_a[0]
  let p1 = vco_phase_a[0]
  let g2 = vco_gain_b[0]
  let p2 = vco_phase_b[0]
  let h1 = dil_gain_a[0]
  let q1 = dil_phase_a[0]
  let h2 = dil_gain_b[0]
  let q2 = dil_phase_b[0]
  echo cvctrl_lo_pf = $&c
  echo vco_tune_gain_2p5m_lo = $&g1
  echo vco_tune_phase_2p5m_lo_deg = $&p1
  echo vco_tune_gain_20m_lo = $&g2
  echo vco_tune_phase_20m_lo_deg = $&p2
  echo dilfd_tune_gain_2p5m_lo = $&h1
  echo dilfd_tune_phase_2p5m_lo_deg = $&q1
  echo dilfd_tune_gain_20m_lo = $&h2
  echo dilfd_tune_phase_20m_lo_deg = $&q2
  let c = load[1]
  let g1 = vco_gain_a[1]
  let p1 = vco_phase_a[1]
  let g2 = vco_gain_b[1]
  let p2 = vco_phase_b[1]
  let h1 = dil_gain_a[1]
  let q1 = dil_phase_a[1]
  let h2 = dil_gain_b[1]
  let q2 = dil_phase_b[1]
  echo cvctrl_mid_pf = $&c
  echo vco_tune_gain_2p5m_mid = $&g1
  echo vco_tune_phase_2p5m_mid_deg = $&p1
  echo vco_tune_gain_20m_mid = $&g2
  echo vco_tune_phase_20m_mid_deg = $&p2
  echo dilfd_tune_gain_2p5m_mid = $&h1
  echo dilfd_tune_phase_2p5m_mid_deg = $&q1
  echo dilfd_tune_gain_20m_mid = $&h2
  echo dilfd_tune_phase_20m_mid_deg = $&q2
  let c = load[2]
  let g1 = vco_gain_a[2]
  let p1 = vco_phase_a[2]
  let g2 = vco_gain_b[2]
  let p2 = vco_phase_b[2]
  let h1 = dil_gain_a[2]
  let q1 = dil_phase_a[2]
  let h2 = dil_gain_b[2]
  let q2 = dil_phase_b[2]
  echo cvctrl_hi_pf = $&c
  echo vco_tune_gain_2p5m_hi = $&g1
  echo vco_tune_phase_2p5m_hi_deg = $&p1
  echo vco_tune_gain_20m_hi = $&g2
  echo vco_tune_phase_20m_hi_deg = $&p2
  echo dilfd_tune_gain_2p5m_hi = $&h1
  echo dilfd_tune_phase_2p5m_hi_deg = $&q1
  echo dilfd_tune_gain_20m_hi = $&h2
  echo dilfd_tune_phase_20m_hi_deg = $&q2
  let c_min = vecmin(load)
  let c_max = vecmax(load)
  let g_min = vecmin(vco_gain_b)
  let h_min = vecmin(dil_gain_b)
  echo cvctrl_min_pf = $&c_min
  echo cvctrl_max_pf = $&c_max
  echo vco_tune_gain_20m_min = $&g_min
  echo dilfd_tune_gain_20m_min = $&h_min

* A transfer that stays above 0.707 up to 100 MHz has no -3 dB point in the
* sweep, so its pole is above every one found and is left out of the least.
  let f_vco = 1e12
  let f_dil = 1e12
  let k = 0
  while k < 3
    if (vco_pole[k] > 0) and (vco_pole[k] < f_vco)
      let f_vco = vco_pole[k]
    end
    if (dil_pole[k] > 0) and (dil_pole[k] < f_dil)
      let f_dil = dil_pole[k]
    end
    let k = k + 1
  end
  if f_vco < 1e12
    let f_vco_mhz = f_vco/1e6
    echo vco_feed_pole_mhz = $&f_vco_mhz
  end
  if f_dil < 1e12
    let f_dil_mhz = f_dil/1e6
    echo dilfd_feed_pole_mhz = $&f_dil_mhz
  end
else
  echo "vctrl_ac: $&missing sweeps lost a point, no figures"
end
.endc

.end
