* ---------------------------------------------------------------------------
* lpf.spice   passive second-order loop filter
* ---------------------------------------------------------------------------

.subckt lpf vctrl vss

* wire estimate
cw1   vctrl  vss  20f

* zero resistor, four 5.5 kohm units shared with the pump reference leg
xr1   vctrl  r1   vss  sky130_fd_pr__res_high_po w=1.41 l=22.7
xr2   r1     r2   vss  sky130_fd_pr__res_high_po w=1.41 l=22.7
xr3   r2     r3   vss  sky130_fd_pr__res_high_po w=1.41 l=22.7
xr4   r3     rc   vss  sky130_fd_pr__res_high_po w=1.41 l=22.7

* C1, 46 pF
xc1   rc     vss  sky130_fd_pr__cap_mim_m3_1 w=30.2 l=30.2 m=25

* C2 is 0.82 pF in all, and this MIM is the part left after the Vctrl load of
* both varactor networks (0.5 pF at most). Resize it against the measured load.
xc2   vctrl  vss  sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

.ends lpf
