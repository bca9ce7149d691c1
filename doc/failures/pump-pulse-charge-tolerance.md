# Charge-pump bench: pulse charge resolved at the default truncation tolerance

The cp bench's pulse runs capped the step at 20 ps at ngspice's default truncation tolerance of 7, and at tt (schematic) printed a worst zero-offset current of -0.399 uA and a worst charge gain of 119.3%. A scratch copy of the same runs at a truncation tolerance of 1 with a 5 ps cap gave -0.733 uA and 123.4%. The single gains of the 20 ps runs were off by up to 13 points (100.9% against 113.9% for fb late at 1.3 V, 99.8% against 112.4% for fb early at 0.5 V). The charge of one cycle also moved from cycle to cycle (at 1.3 V and zero offset -3.00 fC in the third cycle against -2.33 fC in the next two), so the figure followed where the steps fell against the detector's edges, as in the loop bench's settling run (see the note on the detector charge in the settling run). The note on the charge gain had already put about 0.3 uA of integration error on the zero-offset figures.

A larger cap at the tight tolerance is not a way out. Against 5 ps runs at tt, ss_cold and ff, the mean currents of the nine cases were off by up to 0.25, 0.60 and 0.61 uA with 50, 100 and 200 ps caps, and no one cap was best at every corner. A 20 ps cap came within 0.08 uA at all three. At 5 ps the cycles after the first agree within 0.03 uA.

The bench now runs at a truncation tolerance of 1, and the pulse runs keep the 20 ps cap with one settling cycle and one measured cycle (6.4 to 12.8 ns). At tt it prints q_zero_ua = -0.716 and q_gain_pct = 125.2 (run build/h-blocks-cp-tt-v5, schematic), against -0.736 uA and 123.8% from the same cycle at 5 ps. Both figures have no row. The pump's charge gain above 110% is still open (see the note on the charge gain).
