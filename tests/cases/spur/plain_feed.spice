* A tank fed through a plain resistor, with a MIM on the control port
.subckt vco vdd vss vctrl tank_p tank_n
cw vctrl vss 5f
rfeed vctrl node_t 2k
xc_t node_t tank_p sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends vco
