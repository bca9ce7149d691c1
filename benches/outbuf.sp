outbuf: output buffer amplitude, duty over the DAC code, input capacitance and current

* ---------------------------------------------------------------------------
* outbuf.sp   output buffer at 4.9 GHz, codes 0, 32 and 63
* ---------------------------------------------------------------------------

.options method=trap
.csparam freq = 4.9e9
.csparam source_ohms = {rtank}

* ------------------------------------------------------------------ stimulus
* VCO tank, 0.5 V a side around vdd through 100 ohm a side
.param amp   = 0.5
.param rtank = 100

vdd     vdd 0 {vdd}
vss     vss 0 0
vsp     tank_p 0 dc {vdd} ac 1     sin({vdd} {amp} 4.9g 0 0 0)
vsn     tank_n 0 dc {vdd} ac 1 180 sin({vdd} {amp} 4.9g 0 0 180)

* ------------------------------------------------------- one buffer per code
* Three copies run side by side, one for each DAC code, each with its own source
* resistors, bias resistor, 50 fF loads and duty detector.
.subckt bench_copy vdd vss tank_p tank_n out_p out_n in_p in_n d5 d4 d3 d2 d1 d0
rsp     tank_p in_p {rtank}
rsn     tank_n in_n {rtank}
* 50 uA into the diode from a resistor, as the bias block would source it
xrbias  vdd ibias vss sky130_fd_pr__res_high_po w=0.35 l=19.86
xbuf    vdd vss in_p in_n d5 d4 d3 d2 d1 d0 out_p out_n ibias outbuf
cload_p out_p vss 50f
cload_n out_n vss 50f
xdet    vss out_p out_n det_p det_n duty_det
* comparator input
cdet_p  det_p vss 20f
cdet_n  det_n vss 20f
.ends bench_copy

* code bits through 1 kohm from the logic levels
rhi     vdd  one  1k
rlo     zero vss  1k

vbuf    vdd_mid 0 {vdd}
xmid    vdd_mid vss tank_p tank_n op32 on32 ip32 in32 one  zero zero zero zero zero bench_copy
xlow    vdd     vss tank_p tank_n op0  on0  ip0  in0  zero zero zero zero zero zero bench_copy
xhigh   vdd     vss tank_p tank_n op63 on63 ip63 in63 one  one  one  one  one  one  bench_copy

.control
set num_threads=1

* ac drive of both sides for the input admittance at 4.9 GHz
ac lin 1 4.9g 4.9g
let yin = (v(tank_p) - v(ip32)) / source_ohms / v(ip32)
let cin = imag(yin) / (2 * pi * freq)
let cin_f = real(cin) * 1e15
set cin_text = "$&cin_f"

* 68 steps a cycle, which moved the duty by at most 0.02% from 200. The gate
* coupling settles with a 4 ns time constant, and the sine's start leaves a duty
* error of 0.2% that decays with it, so the ten cycles measured start at 12 ns.
tran 1p 14.1n 0 3p
let period = 1 / freq
let found = 1
let current = 1
meas tran current avg i(vbuf) from=12n to=14n
if current gt 0.5
  let found = 0
end
let opp = -1
meas tran opp pp v(op32) from=12n to=14n
if opp lt 0
  let found = 0
end

foreach code 32 0 63
  let diff$code = v(op$code) - v(on$code)
  let sum = 0
  let k = 1
  while k le 10
    let tr = -1
    let tf = -1
    meas tran tr when diff$code=0 rise=$&k from=12n
    meas tran tf when diff$code=0 fall=$&k from=12n
    if tr lt 0 or tf lt 0
      let found = 0
    end
    let d = (tf - tr) / period
    if d lt 0
      let d = d + 1
    end
    let sum = sum + d
    let k = k + 1
  end
  let duty_$code = 100 * sum / 10
end

if found gt 0.5
  let amp_out = 1000 * opp / 2
  let step = (duty_63 - duty_0) / 63
  let ibuf = -1000 * current
  echo amp_mv = $&amp_out
  echo duty_mid_pct = $&duty_32
  echo duty_min_pct = $&duty_0
  echo duty_max_pct = $&duty_63
  echo step_pct = $&step
  echo cin_ff = $cin_text
  echo current_ma = $&ibuf
end
.endc

.end
