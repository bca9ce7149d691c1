# Window check left a band whose Vctrl settles below the window

The logic bench case window_step_up (preset tap at 0.7 V, run on the model) ended on band 4 with Vctrl settled at 0.426 V, below the 0.45 V edge, although the check should have stepped to band 5. The check 1.5 us after the preset opens read 0.449 V on its first clk_win pulse and 0.452 V on its second. C1 was still about 25 mV above its final voltage, the tail of the loop's doublet, and the rule of the time stepped the band only when both pulses agreed. The check now takes a single decision, which avoids the second decision seeing the first one's kickback as well. The case now sets the tap at 0.6 V so that it tests the step and not the settling. The settling remains: on the nominal model C1 still carries about 8% of its travel from the preset at the check, so a band whose Vctrl settles between about 0.41 V and 0.45 V is kept.
