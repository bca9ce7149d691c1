* ---------------------------------------------------------------------------
* coil_vco.spice   VCO tank coil, differential pi model
* ---------------------------------------------------------------------------

* Q of 10 at 5 GHz for each half. The shunt branches stand for the
* winding's capacitance to the substrate and the substrate loss under it.

.subckt coil_vco tank_p tank_n ct

* series branches
l_p      tank_p  series_p  0.40n          ; half of 0.80 nH differential
r_p      series_p  ct      1.257          ; 2 pi 5 GHz 0.40 nH / 10
l_n      tank_n  series_n  0.40n
r_n      series_n  ct      1.257

* shunt branches
c_p      tank_p  shunt_p   30f            ; winding to substrate
r_sub_p  shunt_p  0        20             ; substrate loss
c_n      tank_n  shunt_n   30f
r_sub_n  shunt_n  0        20

.ends coil_vco
