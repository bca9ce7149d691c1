comp_trip: trip points of comp and comp_lo at the window and duty thresholds

* ---------------------------------------------------------------------------
* comp_trip.sp   comparator trip points and decisions
* ---------------------------------------------------------------------------

.options method=trap
.csparam vddc = {vdd}
.csparam vmid = {vdd/2}

* -------------------------------------------------------------------- timing
* clk_logic at 78.125 MHz, rising edges at 6.4 ns + k * 12.8 ns
.param period = 12.8n
.param edge0  = 6.4n

* thresholds
.param th_hi   = {vdd - 0.45}
.param th_duty = {vdd - 0.2}
.param th_lo   = 0.45

* ------------------------------------------------------------------ supplies
vdd     vdd 0 {vdd}
vss     vss 0 0

* ------------------------------------------------------------ clock and chop
vclk    clk_src 0 pulse(0 {vdd} {edge0 - 15p} 30p 30p {period/2 - 30p} {period})
vchop   chop_src 0 pwl(0 0 51.2n 0 51.23n {vdd} 102.4n {vdd} 102.43n 0)

rclk1   clk_src clk1 300
rclk2   clk_src clk2 300
rclk3   clk_src clk3 300
rclk4   clk_src clk4 300
rchop1  chop_src chop1 300
rchop2  chop_src chop2 300
rchop3  chop_src chop3 300
rchop4  chop_src chop4 300

* -------------------------------------------------------------------- inputs
* -20, +20 mV (chop 0), -20, +20 mV (chop 1), then -20 mV. The trip search
* adds its offset through the series sources vt_*, which stay at 0 V for the
* decision run.
.param s1 = 25.6n
.param s2 = 51.2n
.param s3 = 76.8n
.param s4 = 102.4n
.param e  = 30p

vp_hi   step_hi 0 pwl(0 {th_hi-0.02} {s1} {th_hi-0.02} {s1+e} {th_hi+0.02} {s2} {th_hi+0.02} {s2+e} {th_hi-0.02}
+                    {s3} {th_hi-0.02} {s3+e} {th_hi+0.02} {s4} {th_hi+0.02} {s4+e} {th_hi-0.02})
vp_duty step_duty 0 pwl(0 {th_duty-0.02} {s1} {th_duty-0.02} {s1+e} {th_duty+0.02} {s2} {th_duty+0.02} {s2+e} {th_duty-0.02}
+                    {s3} {th_duty-0.02} {s3+e} {th_duty+0.02} {s4} {th_duty+0.02} {s4+e} {th_duty-0.02})
vp_lo   step_lo 0 pwl(0 {th_lo-0.02} {s1} {th_lo-0.02} {s1+e} {th_lo+0.02} {s2} {th_lo+0.02} {s2+e} {th_lo-0.02}
+                    {s3} {th_lo-0.02} {s3+e} {th_lo+0.02} {s4} {th_lo+0.02} {s4+e} {th_lo-0.02})
vt_hi   src_hi   step_hi   0
vt_duty src_duty step_duty 0
vt_lo   src_lo   step_lo   0

vn_hi   ref_hi 0 {th_hi}
vn_duty ref_duty 0 {th_duty}
vn_lo   ref_lo 0 {th_lo}

* 1 kohm source impedance on every input
rp1     src_hi inp1 1k
rn1     ref_hi inn1 1k
rp2     src_duty inp2 1k
rn2     ref_duty inn2 1k
rp3     src_lo inp3 1k
rn3     ref_lo inn3 1k
rp4     src_lo inp4 1k
rn4     ref_lo inn4 1k

* --------------------------------------------------------------- comparators
xhi     vdd vss inp1 inn1 clk1 chop1 q_hi comp
xduty   vdd vss inp2 inn2 clk2 chop2 q_duty comp
xlo     vdd vss inp3 inn3 clk3 chop3 q_lo comp_lo
xnlo    vdd vss inp4 inn4 clk4 chop4 q_nlo comp

* one flip-flop D input each
cl1     q_hi   0 2f
cl2     q_duty 0 2f
cl3     q_lo   0 2f
cl4     q_nlo  0 2f

.control
set num_threads=1

* ---------------------------------------------------------------- trip search
* Each trial starts from the operating point with every input held at its
* threshold plus an offset of -20 + 0.625 (k + 0.5) mV, and reads q 5 ns after
* the first clock edge. Seven trials bisect k from 0 to 64 for each of hi,
* duty and lo at once, and the trip is -20 + 0.625 k mV at the least k that
* returns 1, as on a 64-step ramp. No k below 64 returning 1 leaves the trip
* unfound.
let low = vector(3)*0 - 1
let high = vector(3)*0 + 64
let k = vector(3)
let offset = vector(3)
let trial = 0
while trial < 7
  let k = floor((low + high) / 2)
  let offset = 0.02 + (-20 + 0.625 * (k + 0.5)) / 1000
  let offset_hi = offset[0]
  let offset_duty = offset[1]
  let offset_lo = offset[2]
  alter vt_hi dc = $&offset_hi
  alter vt_duty dc = $&offset_duty
  alter vt_lo dc = $&offset_lo
  tran 10p 11.5n 0 100p
  let q_read_hi = -1
  let q_read_duty = -1
  let q_read_lo = -1
  meas tran q_read_hi find v(q_hi) at=11.4n > /dev/null
  meas tran q_read_duty find v(q_duty) at=11.4n > /dev/null
  meas tran q_read_lo find v(q_lo) at=11.4n > /dev/null
  set read_hi = $&q_read_hi
  set read_duty = $&q_read_duty
  set read_lo = $&q_read_lo
  setplot const
  let reading = vector(3)
  let reading[0] = $read_hi
  let reading[1] = $read_duty
  let reading[2] = $read_lo
  let index = 0
  while index < 3
    if reading[index] gt vmid
      let high[index] = k[index]
    else
      let low[index] = k[index]
    end
    if reading[index] lt -0.5
      let high[index] = 64
      let low[index] = 64
    end
    let index = index + 1
  end
  destroy all
  let trial = trial + 1
end
let trip = floor(1000 * (-20 + 0.625 * high) + 0.5) / 1000
let found = high lt 64
let trip_hi = trip[0]
let trip_duty = trip[1]
let trip_lo = trip[2]
let found_hi = found[0]
let found_duty = found[1]
let found_lo = found[2]

* ---------------------------------------------------------------- decisions
alter vt_hi dc = 0
alter vt_duty dc = 0
alter vt_lo dc = 0

* The inputs sit 20 mV from the thresholds, far from a metastable decision,
* so the step may grow to 400 ps here. The trip search keeps 100 ps, since
* a 400 ps cap moved the trip of comp_lo by 3.1 mV on a 64-cycle ramp.
tran 10p 127n 0 400p
let vh = 0.8 * vddc
let vl = 0.2 * vddc

* q after edges 1, 3, 5, 7 and 9, read 5 ns after each edge, must be 0 1 0 1 0
* Edges 5 and 7 fall while chop is high. The sign is +1 for that pattern, -1
* for its inverse and 0 otherwise, and the latch node is read beside q to
* show whether q inverts the latch's decision while chop is high.
foreach name hi duty lo nlo
  let s1 = -1
  let s3 = -1
  let s5 = -1
  let s7 = -1
  let s9 = -1
  meas tran s1 find v(q_$name) at=24.2n
  meas tran s3 find v(q_$name) at=49.8n
  meas tran s5 find v(q_$name) at=75.4n
  meas tran s7 find v(q_$name) at=101.0n
  meas tran s9 find v(q_$name) at=126.6n
  let ok = 1
  if s1 lt -0.5 or s1 gt vl or s5 lt -0.5 or s5 gt vl or s9 lt -0.5 or s9 gt vl
    let ok = 0
  end
  if s3 lt vh or s7 lt vh
    let ok = 0
  end
  let decides_$name = ok
  let inverse = 1
  if s1 lt vh or s5 lt vh or s9 lt vh
    let inverse = 0
  end
  if s3 lt -0.5 or s3 gt vl or s7 lt -0.5 or s7 gt vl
    let inverse = 0
  end
  let sign_$name = ok - inverse

  let h1 = -1
  let h3 = -1
  let h5 = -1
  let h7 = -1
  let h9 = -1
  meas tran h1 find v(x{$name}.hold) at=24.2n > /dev/null
  meas tran h3 find v(x{$name}.hold) at=49.8n > /dev/null
  meas tran h5 find v(x{$name}.hold) at=75.4n > /dev/null
  meas tran h7 find v(x{$name}.hold) at=101.0n > /dev/null
  meas tran h9 find v(x{$name}.hold) at=126.6n > /dev/null
  let inverts = 1
  if (s1 gt vmid) ne (h1 gt vmid) or (s3 gt vmid) ne (h3 gt vmid) or (s9 gt vmid) ne (h9 gt vmid)
    let inverts = 0
  end
  if (s5 gt vmid) eq (h5 gt vmid) or (s7 gt vmid) eq (h7 gt vmid)
    let inverts = 0
  end
  if h1 lt -0.5 or h3 lt -0.5 or h5 lt -0.5 or h7 lt -0.5 or h9 lt -0.5
    let inverts = 0
  end
  let chop_inverts_$name = inverts
end

echo decides_hi = $&decides_hi
echo decides_duty = $&decides_duty
echo decides_lo = $&decides_lo
echo nmos_at_lo_decides = $&decides_nlo
echo sign_hi = $&sign_hi
echo sign_duty = $&sign_duty
echo sign_lo = $&sign_lo
echo chop_inverts_hi = $&chop_inverts_hi
echo chop_inverts_duty = $&chop_inverts_duty
echo chop_inverts_lo = $&chop_inverts_lo
let chop_inverts = chop_inverts_hi * chop_inverts_duty * chop_inverts_lo
echo chop_inverts = $&chop_inverts
if found_hi gt 0.5
  echo trip_hi_mv = $&trip_hi
end
if found_duty gt 0.5
  echo trip_duty_mv = $&trip_duty
end
if found_lo gt 0.5
  echo trip_lo_mv = $&trip_lo
end
.endc

.end
