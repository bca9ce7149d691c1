* A tank with two resistors from its control port to inner nodes
.subckt vco vdd vss vctrl tank_p tank_n
xr_a vctrl tune_a vss sky130_fd_pr__res_high_po w=0.35 l=1.05
xr_b vctrl tune_b vss sky130_fd_pr__res_high_po w=0.35 l=1.05
xc_a tune_a tank_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends vco
