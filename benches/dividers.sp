dividers bench, CMOS divider chain and reference receiver
* ---------------------------------------------------------------------------
* dividers.sp   Divide ratios, duty, current and receiver delay
* ---------------------------------------------------------------------------

* --- clock stand-in --------------------------------------------------------
* Two kit inverters give the divider clock real CMOS edges, in place of
* the cml2cmos output stage.
.subckt clock_driver in out vdd vss
* minimum first stage, then a fan-out of four
xp1     mid in vdd vdd     sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1     mid in vss vss     sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2     out mid vdd vdd    sky130_fd_pr__pfet_01v8  w=3.36 l=0.15  ad=0.974 as=0.974 pd=7.3 ps=7.3
xn2     out mid vss vss    sky130_fd_pr__nfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends clock_driver

* --- supplies and timing --------------------------------------------------
.param fast     = 1.35g
.param slow     = 1.18g
.param edge     = 30p
.param ref_freq = 156.25meg
.param ref_edge = 1n
vdd       vdd      0  {vdd}
* The chain supplies ramp up from zero, so the TSPC stage, which has no
* reset, must start by itself. They are kept apart to read their current.
vchain_f  vchain_f 0  pwl(0 0 0.5n {vdd})
vchain_s  vchain_s 0  pwl(0 0 0.5n {vdd})

* --- reset -----------------------------------------------------------------
vrst      src_rst 0  pwl(0 0 1n 0 1.05n {vdd})
rrst      src_rst rst_n  1k

* --- chain at 1.35 GHz ----------------------------------------------------
vck_f     src_f 0  pulse(0 {vdd} 0 {edge} {edge} {0.5/fast-edge} {1/fast})
xdrv_f    src_f ck_f vdd 0 clock_driver
xtspc_f   vchain_f 0 ck_f half_f tspc_div2
xdiv4_f   vchain_f 0 half_f rst_n fb_f div4
xdiv2_f   vchain_f 0 fb_f rst_n fb2_f div2
* fb also feeds the PFD, the real load
xpfd_f    vdd 0 ref fb_f up_f dn_f pfd

* --- chain at 1.18 GHz ----------------------------------------------------
vck_s     src_s 0  pulse(0 {vdd} 0 {edge} {edge} {0.5/slow-edge} {1/slow})
xdrv_s    src_s ck_s vdd 0 clock_driver
xtspc_s   vchain_s 0 ck_s half_s tspc_div2
xdiv4_s   vchain_s 0 half_s rst_n fb_s div4
xdiv2_s   vchain_s 0 fb_s rst_n fb2_s div2
* ref input held low, the PFD only loads fb here
xpfd_s    vdd 0 0 fb_s up_s dn_s pfd

* --- reference receiver ---------------------------------------------------
* 1 ns edges through 100 ohm of source impedance
vref      src_ref 0  pulse(0 {vdd} 2n {ref_edge} {ref_edge} {0.5/ref_freq-ref_edge} {1/ref_freq})
rref      src_ref ref_clk  100
xrefbuf   vdd 0 ref_clk ref refbuf
xdiv2_ref vdd 0 ref rst_n clk_logic div2

* --- pump input stand-in -------------------------------------------------
* 10 fF on each PFD output stands in for the charge pump's switch gates.
cup_f     up_f 0  10f
cdn_f     dn_f 0  10f
cup_s     up_s 0  10f
cdn_s     dn_s 0  10f

.options method=trap
.control
set num_threads=1
* 50 steps in a 1.35 GHz cycle
tran 1p 39n 0 14p

let half_vdd = mean(v(vdd)) / 2
let t_ck_f = -1
let t_half_f = -1
let t_fb_f = -1
let t_fb2_f = -1
let t_high_f = -1
let i_f = -1
let t_ck_s = -1
let t_half_s = -1
let t_fb_s = -1
let t_fb2_s = -1
let t_high_s = -1
let i_s = -1
let t_ref = -1
let start_f = -1
let stop_f = -1
let start_s = -1
let stop_s = -1

* Periods over windows of about 27 ns, 32, 16, 4 and 2 cycles, from 4 ns,
* after the reset. fb2 is timed on its falling edges, since its first rise
* after 4 ns comes a whole period later than its first fall.
meas tran t_ck_f   trig v(ck_f)   val=$&half_vdd rise=1 td=4n targ v(ck_f)   val=$&half_vdd rise=33 td=4n
meas tran t_half_f trig v(half_f) val=$&half_vdd rise=1 td=4n targ v(half_f) val=$&half_vdd rise=17 td=4n
meas tran t_fb_f   trig v(fb_f)   val=$&half_vdd rise=1 td=4n targ v(fb_f)   val=$&half_vdd rise=5  td=4n
meas tran t_fb2_f  trig v(fb2_f)  val=$&half_vdd fall=1 td=4n targ v(fb2_f)  val=$&half_vdd fall=3  td=4n
meas tran t_ck_s   trig v(ck_s)   val=$&half_vdd rise=1 td=4n targ v(ck_s)   val=$&half_vdd rise=33 td=4n
meas tran t_half_s trig v(half_s) val=$&half_vdd rise=1 td=4n targ v(half_s) val=$&half_vdd rise=17 td=4n
meas tran t_fb_s   trig v(fb_s)   val=$&half_vdd rise=1 td=4n targ v(fb_s)   val=$&half_vdd rise=5  td=4n
meas tran t_fb2_s  trig v(fb2_s)  val=$&half_vdd fall=1 td=4n targ v(fb2_s)  val=$&half_vdd fall=3  td=4n
meas tran t_ref    trig v(ref_clk) val=$&half_vdd rise=2 targ v(ref) val=$&half_vdd rise=2

* high time and chain current over whole fb cycles
meas tran start_f when v(fb_f)=$&half_vdd rise=1 td=4n
meas tran stop_f  when v(fb_f)=$&half_vdd rise=5 td=4n
meas tran t_high_f trig v(fb_f) val=$&half_vdd rise=1 td=4n targ v(fb_f) val=$&half_vdd fall=1 td=$&start_f
meas tran start_s when v(fb_s)=$&half_vdd rise=1 td=4n
meas tran stop_s  when v(fb_s)=$&half_vdd rise=5 td=4n
meas tran t_high_s trig v(fb_s) val=$&half_vdd rise=1 td=4n targ v(fb_s) val=$&half_vdd fall=1 td=$&start_s
meas tran i_f avg i(vchain_f) from=$&start_f to=$&stop_f
meas tran i_s avg i(vchain_s) from=$&start_s to=$&stop_s

* report only what was found
let found_f = (t_ck_f gt 0) and (t_half_f gt 0) and (t_fb_f gt 0) and (t_fb2_f gt 0) and (t_high_f gt 0) and (i_f lt 0)
let found_s = (t_ck_s gt 0) and (t_half_s gt 0) and (t_fb_s gt 0) and (t_fb2_s gt 0) and (t_high_s gt 0) and (i_s lt 0)
if found_f and found_s
  let tspc_ratio_f = (t_half_f / 16) / (t_ck_f / 32)
  let div4_ratio_f = (t_fb_f / 4) / (t_half_f / 16)
  let div2_ratio_f = (t_fb2_f / 2) / (t_fb_f / 4)
  let duty_f = 100 * t_high_f / (t_fb_f / 4)
  let current_f = -1e6 * i_f
  let tspc_ratio_s = (t_half_s / 16) / (t_ck_s / 32)
  let div4_ratio_s = (t_fb_s / 4) / (t_half_s / 16)
  let div2_ratio_s = (t_fb2_s / 2) / (t_fb_s / 4)
  let duty_s = 100 * t_high_s / (t_fb_s / 4)
  let current_s = -1e6 * i_s
  echo "tspc_ratio = $&tspc_ratio_f"
  echo "tspc_ratio = $&tspc_ratio_s"
  echo "div4_ratio = $&div4_ratio_f"
  echo "div4_ratio = $&div4_ratio_s"
  echo "div2_ratio = $&div2_ratio_f"
  echo "div2_ratio = $&div2_ratio_s"
  echo "fb_duty_pct = $&duty_f"
  echo "fb_duty_pct = $&duty_s"
  echo "current_ua = $&current_f"
  echo "current_ua = $&current_s"
else
  echo "dividers bench: a divider edge was not found"
end
if t_ref gt 0
  let delay_ps = 1e12 * t_ref
  echo "refbuf_delay_ps = $&delay_ps"
else
  echo "dividers bench: the receiver edge was not found"
end
.endc
.end
