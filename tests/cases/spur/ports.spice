* Two subcircuits in the form the sign-off writes them, one with a continued port list
.subckt pfd vdd vss ref fb up dn
+ pump_en
xinv a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends pfd

.subckt cp vdd vss up dn icp1 icp0 icp_ref vctrl width=2
xsrc m g vss vss sky130_fd_pr__nfet_01v8 w={width} l=0.5
.ends cp
