# Vctrl preset: output short of vdd/2

The first preset string (2 x 2 kohm) had a 20 um PMOS and a 10 um NMOS at its rails. The bias bench at tt read vctrl 43 mV below vdd/2 after 1 us on an empty filter. The PMOS switch dropped 73 mV at 0.45 mA because its threshold is near 1 V, so the tap sat low, and the pass gate's PMOS half is nearly off at mid-supply. The rail switches are now 120 um and 30 um wide and the pass gate's NMOS 20 um, which gives 21 mV at tt, 25 mV at ss and 16 mV at ff. What remains is mostly the charging current of C1 across the string's 1 kohm tap resistance, and a stronger string would cost more current while preset is closed.
