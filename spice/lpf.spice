* ---------------------------------------------------------------------------
* lpf.spice   passive second-order loop filter
* ---------------------------------------------------------------------------

.subckt lpf vctrl vss

* wire estimate
cw1   vctrl  vss  20f

* zero resistor, 12.6 kohm, two units of the pump reference leg's width
* Raised 15% from 11 kohm, so that the lowest Kvco on a lock point still
* gives 2.2 MHz of bandwidth and at most 0.7 dB of peaking at ff.
xr1   vctrl  r1   vss  sky130_fd_pr__res_high_po w=1.41 l=26.1
xr2   r1     rc   vss  sky130_fd_pr__res_high_po w=1.41 l=26.1

* C1, 92 pF
xc1   rc     vss  sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 m=50

* No C2 is placed. The varactor networks of both tanks load Vctrl with 1.1 to
* 2.4 pF over the corners (vctrl_ac bench, schematic), which is already more
* than the C2 the loop needs, so a MIM here would only pull the pole lower.

.ends lpf
