pfd bench, reset pulse and phase response
* ---------------------------------------------------------------------------
* pfd.sp        Reset pulse width and sign of the PFD
* ---------------------------------------------------------------------------

* --- source stand-in ------------------------------------------------------
* Two kit inverters square each pulse, so the PFD sees real CMOS edges.
.subckt edge_driver in out vdd vss
* minimum first stage, then a fan-out of two
xp1     mid in vdd vdd     sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1     mid in vss vss     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2     out mid vdd vdd    sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xn2     out mid vss vss    sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends edge_driver

* --- supply and timing ----------------------------------------------------
.param period = 6.4n
.param edge   = 30p
.param early  = 1.0n
.param late   = 1.2n
vdd     vdd 0  {vdd}

* --- ref leads fb by 200 ps -----------------------------------------------
vref_lead   src_ref_lead 0  pulse(0 {vdd} {early} {edge} {edge} {period/2-edge} {period})
vfb_lead    src_fb_lead  0  pulse(0 {vdd} {late}  {edge} {edge} {period/2-edge} {period})
xdrv_ref_lead  src_ref_lead ref_lead vdd 0 edge_driver
xdrv_fb_lead   src_fb_lead  fb_lead  vdd 0 edge_driver
xpfd_lead   vdd 0 ref_lead fb_lead up_lead dn_lead pfd

* --- ref lags fb by 200 ps ------------------------------------------------
vref_lag    src_ref_lag 0  pulse(0 {vdd} {late}  {edge} {edge} {period/2-edge} {period})
vfb_lag     src_fb_lag  0  pulse(0 {vdd} {early} {edge} {edge} {period/2-edge} {period})
xdrv_ref_lag   src_ref_lag ref_lag vdd 0 edge_driver
xdrv_fb_lag    src_fb_lag  fb_lag  vdd 0 edge_driver
xpfd_lag    vdd 0 ref_lag fb_lag up_lag dn_lag pfd

* --- in phase -------------------------------------------------------------
vref_zero   src_ref_zero 0  pulse(0 {vdd} {early} {edge} {edge} {period/2-edge} {period})
vfb_zero    src_fb_zero  0  pulse(0 {vdd} {early} {edge} {edge} {period/2-edge} {period})
xdrv_ref_zero  src_ref_zero ref_zero vdd 0 edge_driver
xdrv_fb_zero   src_fb_zero  fb_zero  vdd 0 edge_driver
xpfd_zero   vdd 0 ref_zero fb_zero up_zero dn_zero pfd

* --- pump input stand-in -------------------------------------------------
* 10 fF on each output stands in for the charge pump's switch gates.
cup_lead    up_lead  0  10f
cdn_lead    dn_lead  0  10f
cup_lag     up_lag   0  10f
cdn_lag     dn_lag   0  10f
cup_zero    up_zero  0  10f
cdn_zero    dn_zero  0  10f

.options method=trap
.control
set num_threads=1
tran 1p 9.4n 0 5p

* widths on the second cycle, at half supply
let half = mean(v(vdd)) / 2
let width_up_lead = -1
let width_dn_lead = -1
let width_up_lag = -1
let width_dn_lag = -1
let width_up_zero = -1
let width_dn_zero = -1
meas tran width_up_lead trig v(up_lead) val=$&half rise=1 td=7n targ v(up_lead) val=$&half fall=1 td=7n
meas tran width_dn_lead trig v(dn_lead) val=$&half rise=1 td=7n targ v(dn_lead) val=$&half fall=1 td=7n
meas tran width_up_lag  trig v(up_lag)  val=$&half rise=1 td=7n targ v(up_lag)  val=$&half fall=1 td=7n
meas tran width_dn_lag  trig v(dn_lag)  val=$&half rise=1 td=7n targ v(dn_lag)  val=$&half fall=1 td=7n
meas tran width_up_zero trig v(up_zero) val=$&half rise=1 td=7n targ v(up_zero) val=$&half fall=1 td=7n
meas tran width_dn_zero trig v(dn_zero) val=$&half rise=1 td=7n targ v(dn_zero) val=$&half fall=1 td=7n

* report only when every width was found
let found = (width_up_lead gt 0) and (width_dn_lead gt 0) and (width_up_lag gt 0) and (width_dn_lag gt 0) and (width_up_zero gt 0) and (width_dn_zero gt 0)
if found
  let reset_up = width_up_zero * 1e12
  let reset_dn = width_dn_zero * 1e12
  let lead_ps = width_up_lead * 1e12
  let lag_ps = width_dn_lag * 1e12
  let sign_ok = (width_up_lead gt width_dn_lead) and (width_dn_lag gt width_up_lag)
  echo "reset_pulse_ps = $&reset_up"
  echo "reset_pulse_ps = $&reset_dn"
  echo "up_width_lead_ps = $&lead_ps"
  echo "dn_width_lag_ps = $&lag_ps"
  echo "sign_ok = $&sign_ok"
else
  echo "pfd bench: a pulse width was not found"
end
.endc
.end
