* ---------------------------------------------------------------------------
* coil_dilfd.spice   DILFD centre-tapped coil, pi model
* ---------------------------------------------------------------------------
.subckt coil_dilfd tank_p tank_n ct

* series branch, 8 nH a half, Q of 10 at 2.45 GHz (12.3 ohm)
lp   tank_p  mid_p   8n
rp   mid_p   ct      12.32
ln   tank_n  mid_n   8n
rn   mid_n   ct      12.32

* winding to substrate, 40 fF through 30 ohm at each end
csp  tank_p  sub_p   40f
rsp  sub_p   0       30
csn  tank_n  sub_n   40f
rsn  sub_n   0       30

.ends coil_dilfd
