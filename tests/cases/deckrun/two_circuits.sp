two_circuits   two dividers loaded in turn
* ---------------------------------------------------------------------------
* two_circuits.sp   Divider circuits for the deck runner's tests
* ---------------------------------------------------------------------------

.include tests/cases/deckrun/divider.spice

* ---------------------------------------------------------------- supply
.lib common
.csparam vdd_value = {vdd}
vdd   vdd  0  {vdd}
.endl common

* ---------------------------------------------------------------- halves
.lib halves
xdiv  vdd  out  divider  top=1k  bottom=1k
.endl halves

* ---------------------------------------------------------------- quarters
.lib quarters
xdiv  vdd  out  divider  top=1k  bottom=3k
.endl quarters

.control
source halves.cir
op
let half = v(out)/vdd_value
set half_value = $&half
remcirc
source quarters.cir
op
let three_quarters = v(out)/vdd_value
set quarter_value = $&three_quarters
tran 0.1n 1n
let missing = -1
meas tran missing when v(out)=5
echo half_ratio = $half_value
echo quarter_ratio = $quarter_value
.endc
.end
