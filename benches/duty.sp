duty: output duty after the chopped SAR trim, buffer to comparator on transistors

* ---------------------------------------------------------------------------
* duty.sp   duty corrector closed through the SAR RTL
* ---------------------------------------------------------------------------

.include spice/coil_vco.spice
.include spice/coil_dilfd.spice

.options method=trap
.csparam vdd_value = {vdd}

* ---------------------------------------------------------------- timing
* clk_logic at 78.125 MHz rises at 6.4 ns + k 12.8 ns. Reset is released at
* 1.6 ns, so the SAR starts on the first edge and takes its 12 decisions 7
* ticks apart. The DAC holds its reset code of 32 from the operating point on
* (see the logic side), so the detector needs no wait before the first edge.
.param tick      = 12.8n
.param sar_start = 6.4n
.csparam tick_value  = {tick}
.csparam start_value = {sar_start}

* ---------------------------------------------------------------- supplies and bias
vdd      vdd  0  {vdd}
ven      en_drive  0  {vdd}
ren      en_drive  en  1k

* The bias block feeds the buffer and the VCO as in the loop. The CML and pump
* references go into diodes like their consumers' inputs. In the circuits
* without the VCO its two references are left open, which moves nothing else
* in the block.
xbias    vdd 0 en ib_vco ib_dilfd ib_cml ib_ob icp_ref bias
xm_cml   ib_cml   ib_cml   0  0  sky130_fd_pr__nfet_01v8 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pump  icp_ref  icp_ref  0  0  sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* ---------------------------------------------------------------- tank drive
* The sine stands for the VCO tank. Its amplitude, common mode and source
* resistance are set from the VCO's runs, and its AC drive is used only to
* measure the buffer input's loss of swing. Every element of the duty path is
* named duty after its first letter, and every element of the VCO part vco,
* because the circuits that the control section runs are this deck less some
* of those lines.
vduty_sine_p  sine_p  0  dc {vdd} ac 1      sin({vdd} 0 4.9e9)
vduty_sine_n  sine_n  0  dc {vdd} ac 1 180  sin({vdd} 0 4.9e9)
rduty_sine_p  sine_p  in_p  100
rduty_sine_n  sine_n  in_n  100

* ---------------------------------------------------------------- duty corrector
xduty_buf     vdd 0 in_p in_n dac5 dac4 dac3 dac2 dac1 dac0 out_p out_n ib_ob outbuf
xduty_det     0 out_p out_n det_p det_n duty_det
xduty_comp    vdd 0 det_p det_n clk_logic chop q_duty comp
* serializer input, 50 fF a side
cduty_out_p   out_p   0  50f
cduty_out_n   out_n   0  50f
* synchroniser flip-flop input
cduty_q       q_duty  0  2f

* ---------------------------------------------------------------- logic side
* clk_logic with 100 ps edges through 300 ohm. The code and chop come through
* 1 kohm, as from a logic cell.
vduty_clk     clk_drive  0  pulse(0 {vdd} {tick/2 - 50p} 100p 100p {tick/2 - 100p} {tick})
rduty_clk     clk_drive  clk_logic  300
vduty_rst     rst_drive  0  pwl(0 0 {sar_start - 4.8n} 0 {sar_start - 4.7n} {vdd})
rduty_rst     rst_drive  rst_n  1k

rduty_dac5    dac5_drive  dac5  1k
rduty_dac4    dac4_drive  dac4  1k
rduty_dac3    dac3_drive  dac3  1k
rduty_dac2    dac2_drive  dac2  1k
rduty_dac1    dac1_drive  dac1  1k
rduty_dac0    dac0_drive  dac0  1k
rduty_chop    chop_drive  chop  1k

* SAR in Icarus. One threshold at mid-supply. Two thresholds would pass an
* unknown between them, and Verilog counts 0 to x and x to 1 as two rising
* edges. d_cosim's outputs are 0 in the operating point, so the MSB leaves the
* wrapper inverted and its bridge inverts it back. The DAC then sits at code
* 32 in the operating point, as it does from reset in the chip, and not at
* code 0, which leaves about 130 mV across the detector.
aduty_in   [clk_logic rst_n q_duty] [clk_dig rst_dig q_dig] logic_in
aduty_sar  [clk_dig rst_dig q_dig] [code5_b code4 code3 code2 code1 code0 chop_dig done_dig fail_dig] duty_sar
aduty_msb  [code5_b] [dac5_drive] logic_out_inverted
aduty_out  [code4 code3 code2 code1 code0 chop_dig done_dig fail_dig]
+          [dac4_drive dac3_drive dac2_drive dac1_drive dac0_drive chop_drive done fail] logic_out

* Code from the logic's levels, for the duty runs at 4 ps. Only the circuit
* without the SAR holds these, and there they carry the code the SAR loaded.
vduty_code5     dac5_drive  0  pwl(0 {vdd} 1 {vdd})
vduty_code4     dac4_drive  0  pwl(0 0 1 0)
vduty_code3     dac3_drive  0  pwl(0 0 1 0)
vduty_code2     dac2_drive  0  pwl(0 0 1 0)
vduty_code1     dac1_drive  0  pwl(0 0 1 0)
vduty_code0     dac0_drive  0  pwl(0 0 1 0)
vduty_code_chop chop_drive  0  0

* input buffer, flip-flop clock to q, output edge
.model logic_in  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=30p fall_delay=30p
.model duty_sar  d_cosim simulation="ivlng" sim_args=["duty_sar.vvp"] delay=300p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
.model logic_out_inverted dac_bridge out_low={vdd} out_high=0 t_rise=80p t_fall=80p

* ---------------------------------------------------------------- VCO with its loads
* Band 4 with Vctrl at mid-supply, through 1 kohm as from the logic and the
* loop filter. The VCO is loaded as in the loop by a DILFD's injection inputs
* and the output buffer's input.
vvco_ctrl   vctrl_drive  0  {vdd/2}
vvco_band2  band2_drive  0  {vdd}
rvco_ctrl   vctrl_drive  vctrl  1k
rvco_band2  band2_drive  band2  1k
rvco_band1  band1  0  1k
rvco_band0  band0  0  1k

xvco        vdd 0 vctrl band2 band1 band0 vco_p vco_n ib_vco vco
xvco_coil   vco_p vco_n vdd coil_vco
xvco_load   vdd 0 vco_p vco_n vctrl band2 band1 band0 load_p load_n load_ct ib_dilfd dilfd
xvco_lcoil  load_p load_n load_ct coil_dilfd
* output buffer input, 70 fF a side
cvco_buf_p  vco_p   0  70f
cvco_buf_n  vco_n   0  70f
* CML divider clock input, 30 fF a side
cvco_div_p  load_p  0  30f
cvco_div_n  load_n  0  30f
* output buffer's bias input
xvco_ob     ib_ob  ib_ob  0  0  sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=4
+ ad=1.16 as=1.74 pd=9.16 ps=13.74

* The probe is open in the transient. In the AC run it drives 1 A across the
* tank, so the tank's differential impedance reads directly in volts.
ivco_probe  vco_n  vco_p  dc 0  ac 1

.ic v(vco_p)={vdd+0.1} v(vco_n)={vdd-0.1} v(load_p)={vdd} v(load_n)={vdd-0.2}

.control
set num_threads=1
option method=trap

* ---------------------------------------------------------------- circuits
* The Icarus run inside d_cosim serves one analysis only, so the deck is
* loaded three more times from its own run file (run.sp, as the sign-off tool
* writes it), each less some lines: the VCO alone, the duty path with a fixed
* code for the buffer input's loss and the duty runs, and the duty path with
* the SAR for the trim. The last two hold the same devices in the same order,
* so they draw the same mismatch. ngspice numbers the circuits from the
* newest, so the fixed-code circuit is number 2 once the trim is loaded.
* ngspice splits shell words at commas and strips quotes, so the sed lines use
* neither. The SAR and its wrapper are compiled in the run's own folder.
shell iverilog -g2012 -o duty_sar.vvp $ROOT/benches/duty_sar_cosim.sv $ROOT/rtl/txclk_sync.sv $ROOT/rtl/txclk_duty_sar.sv
shell cp run.sp duty_vco.sp
shell sed -i -e /^.control/Q -e /^.duty/d duty_vco.sp
shell cp run.sp duty_fixed.sp
shell sed -i -e /^.control/Q -e /^.vco/d -e /^.ic/d -e /^aduty/d duty_fixed.sp
shell cp run.sp duty_trim.sp
shell sed -i -e /^.control/Q -e /^.vco/d -e /^.ic/d -e /^vduty_code/d duty_trim.sp

let found = 1
let period = 1/4.9e9

* ---------------------------------------------------------------- VCO swing and common mode
* 4 ps steps, 50 a cycle at 5 GHz. The swing must agree within 1% at 8 and
* 11 ns, and 10 cycles from 9 ns are measured.
source duty_vco.sp
tran 4p 12n 0 4p
let vco_d = v(vco_p) - v(vco_n)
let vco_cm = (v(vco_p) + v(vco_n))/2
let vco_ta = -1
let vco_tb = -1
let vco_early = -1
let vco_late = -1
meas tran vco_ta when vco_d=0 rise=1 td=9n > /dev/null
meas tran vco_tb when vco_d=0 rise=11 td=9n > /dev/null
meas tran vco_early pp vco_d from=8n to=9n > /dev/null
meas tran vco_late pp vco_d from=11n to=12n > /dev/null
let vco_pp = 0
let vco_avg = 0
let fv = 0
if (vco_ta gt 0) and (vco_tb gt vco_ta) and (vco_early gt 0.2)
  meas tran vco_pp pp vco_d from=$&vco_ta to=$&vco_tb > /dev/null
  meas tran vco_avg avg vco_cm from=$&vco_ta to=$&vco_tb > /dev/null
  if abs(vco_late/vco_early - 1) lt 0.01
    let fv = 10/(vco_tb - vco_ta)
  end
end
set fv_value = $&fv
set pp_value = $&vco_pp
set cm_value = $&vco_avg
setplot const
destroy all
let f_vco = $fv_value
let amplitude = $pp_value/4
let common = $cm_value
if f_vco = 0
  echo "duty: VCO not settled"
  let found = 0
  let f_vco = 4.9e9
end

* ---------------------------------------------------------------- tank resistance
* With the bias disabled the VCO's pair is off, and the differential
* impedance of the loaded tank at the VCO's frequency gives its parallel loss
* resistance.
alter ven dc = 0
ac lin 1 $&f_vco $&f_vco
let z_tank = v(vco_p) - v(vco_n)
let r_parallel = 1/real(1/z_tank)
set r_value = $&r_parallel
setplot const
destroy all
let r_tank = $r_value
let r_side = r_tank/2

* ---------------------------------------------------------------- drive calibration
* The source resistance with the buffer's own input capacitance loses part of
* the swing, so the source is raised until the inputs swing as the VCO tank
* does. The loss is taken from an AC run at 4.9 GHz with the buffer biased.
source duty_fixed.sp
alter rduty_sine_p = $&r_side
alter rduty_sine_n = $&r_side
ac lin 1 4.9e9 4.9e9
let in_ac = v(in_p) - v(in_n)
let gain_ac = mag(in_ac)/2
set gain_value = $&gain_ac
setplot const
destroy all
let gain = $gain_value
let source = amplitude/gain
let source_n = -source

* ---------------------------------------------------------------- trim
* XSPICE cuts trtol to 1 wherever an A device is present, and this is the
* only way to set it there. At 50 ps steps and trtol 20 the detector before a
* decision at code 32 moves by up to 0.3 mV from its value at 40 ps, as much
* as moving the start by three ticks does at 40 ps, against a DAC step of 3 to
* 4 mV at the comparator's input. The output's edges are too coarse to read a
* duty from. Steps of up to 60 ps take more points than 40 ps, because the
* truncation error then sets the step. Bypass skips the devices whose
* terminals have not moved, most of the bias block and of the DAC, and takes a
* quarter off the trim.
source duty_trim.sp
set xtrtol=20
option bypass=1
alter rduty_sine_p = $&r_side
alter rduty_sine_n = $&r_side
alter @vduty_sine_p[sin] = [ $&common $&source 4.9e9 ]
alter @vduty_sine_n[sin] = [ $&common $&source_n 4.9e9 ]
alter vduty_sine_p dc = $&common
alter vduty_sine_n dc = $&common

let tick = tick_value
let start = start_value
let last = start + 84*tick
let stop = last + 3e-9
save v(det_p) v(det_n) v(q_duty) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(done) v(fail) v(ib_ob) v(xduty_buf.gate_bias)
tran 4p $&stop 0 50p

* ---------------------------------------------------------------- SAR record
* Decision k is taken at start + 7k ticks on the comparator's answer of the
* edge 3 ticks earlier, which reaches the SAR through the two-flop
* synchroniser. Each trial code is read mid-window, each answer half a tick
* after its edge, and the steps are checked against each other.
let code_of = (32*v(dac5) + 16*v(dac4) + 8*v(dac3) + 4*v(dac2) + 2*v(dac1) + v(dac0))/vdd_value
let half = vdd_value/2
let first_rise = -1
meas tran first_rise when v(dac4)=$&half rise=1 > /dev/null
let skew = first_rise - (start + 7*tick)
if (skew lt 0) or (skew gt 1e-9)
  echo "duty: first SAR step at $&first_rise s, not within 1 ns after the 7th tick"
  let found = 0
end

let trial = vector(12)
let answer = vector(12)
let decided = vector(12)
let k = 0
while k lt 12
  let t_code = start + (7*k + 5.5)*tick
  let t_answer = start + (7*k + 4.5)*tick
  let c_now = -1
  let q_now = -1
  meas tran c_now find code_of at=$&t_code > /dev/null
  meas tran q_now find v(q_duty) at=$&t_answer > /dev/null
  if (c_now lt -0.5) or (q_now lt -0.5)
    let found = 0
  end
  let trial[k] = floor(c_now + 0.5)
  let answer[k] = 0
  if q_now gt half
    let answer[k] = 1
  end
  let bit = 2^(5 - (k - 6*floor(k/6)))
  let decided[k] = trial[k] - answer[k]*bit
  let k = k + 1
end

let k = 0
while k lt 11
  let bit_next = 2^(5 - ((k + 1) - 6*floor((k + 1)/6)))
  let expected = decided[k] + bit_next
  if k = 5
    let expected = 32
  end
  if abs(trial[k + 1] - expected) gt 0.5
    let step_number = k + 2
    echo "duty: trial code $&step_number does not follow from the answers read"
    let found = 0
  end
  let k = k + 1
end

let direct = decided[5]
let swapped = decided[11]
let mean_code = floor((direct + swapped + 1)/2)
let t_final = last + 2e-9
let final = -1
let done_level = -1
let fail_level = -1
meas tran final find code_of at=$&t_final > /dev/null
meas tran done_level find v(done) at=$&t_final > /dev/null
meas tran fail_level find v(fail) at=$&t_final > /dev/null
let final = floor(final + 0.5)
if (abs(final - mean_code) gt 0.5) or (done_level lt half)
  echo "duty: SAR ended at code $&final, done $&done_level V, against the mean $&mean_code of the codes read"
  let found = 0
end
let dac_end = 0
if (direct = 0) or (direct = 63) or (swapped = 0) or (swapped = 63)
  let dac_end = 1
end
if abs(dac_end - fail_level/vdd_value) gt 0.5
  echo "duty: fail output disagrees with the codes read"
  let found = 0
end

* ---------------------------------------------------------------- DAC step and offset
* The detector is averaged over the last half tick before the comparator's
* edge for the first two trial codes of the direct search, 32 and then 16 or
* 48, which gives the step at the comparator's input. The two searches stop
* on either side of the offset, so half their difference in steps is the
* offset that the search sees.
let det_d = v(det_p) - v(det_n)
let first_level = 0
let second_level = 0
let t_a = start + 3.5*tick
let t_b = start + 4*tick
meas tran first_level avg det_d from=$&t_a to=$&t_b > /dev/null
let t_a = start + 10.5*tick
let t_b = start + 11*tick
meas tran second_level avg det_d from=$&t_a to=$&t_b > /dev/null
let step_v = (second_level - first_level)/(trial[1] - trial[0])
let offset = 1000*step_v*(swapped - direct)/2
if step_v le 0
  echo "duty: detector does not rise with the code"
  let found = 0
end
* Operating points that hang on the bias block's and the gate divider's
* mismatch, to show that the fixed-code circuit is the same sample
let bias_trim = -1
let divider_trim = -1
meas tran bias_trim find v(ib_ob) at=0 > /dev/null
meas tran divider_trim find v(xduty_buf.gate_bias) at=0 > /dev/null
set bias_value = $&bias_trim
set divider_value = $&divider_trim
set found_value = $&found
set direct_value = $&direct
set swapped_value = $&swapped
set final_value = $&final
set offset_value = $&offset
set end_value = $&dac_end
set step_value = $&step_v
set level_value = $&first_level
setplot const
destroy all
let found = $found_value
let direct = $direct_value
let swapped = $swapped_value
let final = $final_value
let offset = $offset_value
let dac_end = $end_value
let step_v = $step_value
let trim_level = $level_value
let bias_trim = $bias_value
let divider_trim = $divider_value

* ---------------------------------------------------------------- duty
* The fixed-code circuit runs at 4 ps, 50 steps a cycle, with the drive of the
* trim. It holds code 32 to 19.5 ns and then the code the SAR loaded, given
* with the logic's 80 ps edges. 25 cycles are read from 14 ns, after the sine's
* start has settled through the input coupling, and from 20.5 ns. A meas result
* keeps 7 digits, so each high time is read as one trig-targ difference.
* Bypass is left off here, because it moved the duty by up to 0.02% in the
* mismatch samples at tt.
setcirc 2
alter @vduty_sine_p[sin] = [ $&common $&source 4.9e9 ]
alter @vduty_sine_n[sin] = [ $&common $&source_n 4.9e9 ]
alter vduty_sine_p dc = $&common
alter vduty_sine_n dc = $&common
* ngspice would read $name[pwl] as an element of a list, so each source is
* altered by name.
let level5 = vdd_value*(floor(final/32) - 2*floor(final/64))
let level4 = vdd_value*(floor(final/16) - 2*floor(final/32))
let level3 = vdd_value*(floor(final/8) - 2*floor(final/16))
let level2 = vdd_value*(floor(final/4) - 2*floor(final/8))
let level1 = vdd_value*(floor(final/2) - 2*floor(final/4))
let level0 = vdd_value*(final - 2*floor(final/2))
let top_level = vdd_value
let hold_end = 19.5e-9
let edge_end = hold_end + 80e-12
alter @vduty_code5[pwl] = [ 0 $&top_level $&hold_end $&top_level $&edge_end $&level5 1 $&level5 ]
alter @vduty_code4[pwl] = [ 0 0 $&hold_end 0 $&edge_end $&level4 1 $&level4 ]
alter @vduty_code3[pwl] = [ 0 0 $&hold_end 0 $&edge_end $&level3 1 $&level3 ]
alter @vduty_code2[pwl] = [ 0 0 $&hold_end 0 $&edge_end $&level2 1 $&level2 ]
alter @vduty_code1[pwl] = [ 0 0 $&hold_end 0 $&edge_end $&level1 1 $&level1 ]
alter @vduty_code0[pwl] = [ 0 0 $&hold_end 0 $&edge_end $&level0 1 $&level0 ]
save v(out_p) v(out_n) v(det_p) v(det_n) v(dac5) v(dac4) v(dac3) v(dac2) v(dac1) v(dac0) v(ib_ob) v(xduty_buf.gate_bias)
tran 4p 26n 0 4p

let out_d = v(out_p) - v(out_n)
let window = 25
let t_from = vector(2)
let t_from[0] = 14e-9
let t_from[1] = 20.5e-9
let duty = vector(2)
let w = 0
while w lt 2
  let t0 = t_from[w]
  let sum = 0
  let n = 1
  while n le window
    let high = -1
    meas tran high trig out_d val=0 td=$&t0 rise=$&n targ out_d val=0 td=$&t0 fall=$&n > /dev/null
    if high = -1
      let found = 0
    end
    let d = high/period
    if d lt 0
      let d = d + 1
    end
    let sum = sum + d
    let n = n + 1
  end
  let duty[w] = 100*sum/window
  let w = w + 1
end
let code_of = (32*v(dac5) + 16*v(dac4) + 8*v(dac3) + 4*v(dac2) + 2*v(dac1) + v(dac0))/vdd_value
let fixed_code = -1
meas tran fixed_code avg code_of from=20.5e-9 to=25.5e-9 > /dev/null
if abs(fixed_code - final) gt 0.3
  echo "duty: fixed code $&fixed_code, not the final code $&final"
  let found = 0
end
let bias_fixed = -1
let divider_fixed = -1
meas tran bias_fixed find v(ib_ob) at=0 > /dev/null
meas tran divider_fixed find v(xduty_buf.gate_bias) at=0 > /dev/null
let sample_uv = 1e6*(abs(bias_fixed - bias_trim) + abs(divider_fixed - divider_trim))
if sample_uv gt 10
  echo "duty: the fixed-code circuit drew another mismatch sample"
  let found = 0
end

* ---------------------------------------------------------------- figures
* Nothing is printed unless every measure found its event and the SAR record
* is consistent.
if found gt 0.5
  let duty_after = duty[1]
  let duty_mid = duty[0]
  let vco_ghz = f_vco/1e9
  let step_mv = 1000*step_v
  let level_mv = 1000*trim_level
  echo vco_ghz = $&vco_ghz
  echo vco_amplitude_v = $&amplitude
  echo vco_common_v = $&common
  echo tank_ohms = $&r_tank
  echo input_gain = $&gain
  echo dac_step_mv = $&step_mv
  echo detector_mid_mv = $&level_mv
  echo sample_check_uv = $&sample_uv
  echo code_direct = $&direct
  echo code_swapped = $&swapped
  echo code_final = $&final
  echo offset_mv = $&offset
  echo at_dac_end = $&dac_end
  echo duty_before_pct = $&duty_mid
  echo duty_pct = $&duty_after
else
  echo "duty: a measure or the SAR record failed, no figures"
end
.endc

.end
