# Window comparators pulling Vctrl in the transistor loop

The first ten-cycle transistor run of the loop bench at the typical corner (schematic) gave a Vctrl correction of the wrong sign: fb lagged the reference, yet Vctrl fell by about 40 mV over ten cycles.
The Vctrl waveform showed a dip of up to 37 mV that started about 0.8 ns after every second reference edge, which is the rising edge of clk_logic, and recovered only in part.
Both window comparators take Vctrl on an input gate and were clocked from clk_logic all the time, so every decision coupled the switching of their input pairs into the Vctrl node.
The window comparators now take their own clock, clk_win, at the top level. The logic clocks them only for the Vctrl check after acquisition, and the loop bench holds clk_win low while the loop is locked, because the logic does not check Vctrl then.
