* ---------------------------------------------------------------------------
* lpf.spice   passive second-order loop filter
* ---------------------------------------------------------------------------

.subckt lpf vctrl vss

* wire estimate
cw1   vctrl  vss  20f

* zero resistor, 11 kohm, two 5.5 kohm units shared with the pump reference leg
xr1   vctrl  r1   vss  sky130_fd_pr__res_high_po w=1.41 l=22.7
xr2   r1     rc   vss  sky130_fd_pr__res_high_po w=1.41 l=22.7

* C1, 92 pF
xc1   rc     vss  sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 m=50

* No C2 is placed. The varactor networks of both tanks load Vctrl with 1.3 to
* 2.2 pF over the corners (vctrl_ac bench, schematic), which is already more
* than the C2 the loop needs, so a MIM here would only pull the pole lower.

.ends lpf
