# Charge-pump bench: DC sweep too slow under sign-off

The first cp bench swept vctrl in DC, 361 points for each of the up, dn and open cases. Under `signoff sim` at tt it took 1 min 54 s of CPU, against 4 s for the same deck in plain ngspice. The sign-off run sets ngspice's HSPICE compatibility mode, and in that mode every sweep point of the bias and pump fell back on dynamic gmin stepping (2168 times in one run). Raising itl2 or adding rshunt did not help. The bench now ramps vctrl slowly in a transient, with a hold at vdd/2 in each phase, and subtracts the open-switch phase point by point to remove the ramps' displacement current. It runs in about 5 s and gives the same compliance edges as the DC sweep to within 5 mV.
