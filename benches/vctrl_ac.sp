vctrl_ac   capacitance seen at vctrl with both tanks attached
* ---------------------------------------------------------------------------
* vctrl_ac.sp   Vctrl load of the VCO and DILFD tanks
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
let omega = 2*pi*1e6

* ---------------------------------------------------------------- three Vctrl points
* Each result is kept as a variable, since its vector stays in its own plot.
let v_hi = vdd_value - 0.35
let v_mid = vdd_value/2
alter vctrl dc = 0.35
ac lin 1 1e6 1e6
let c_pf = imag(-i(vctrl))/omega*1e12
set c_lo = $&c_pf
alter vctrl dc = $&v_mid
ac lin 1 1e6 1e6
let c_pf = imag(-i(vctrl))/omega*1e12
set c_mid = $&c_pf
alter vctrl dc = $&v_hi
ac lin 1 1e6 1e6
let c_pf = imag(-i(vctrl))/omega*1e12
set c_hi = $&c_pf

* ---------------------------------------------------------------- report
let c_lo_pf = $c_lo
let c_mid_pf = $c_mid
let c_hi_pf = $c_hi
let c_max_pf = c_lo_pf
if c_mid_pf > c_max_pf
  let c_max_pf = c_mid_pf
end
if c_hi_pf > c_max_pf
  let c_max_pf = c_hi_pf
end
echo cvctrl_lo_pf = $&c_lo_pf
echo cvctrl_mid_pf = $&c_mid_pf
echo cvctrl_hi_pf = $&c_hi_pf
echo cvctrl_pf = $&c_max_pf
.endc

.end
