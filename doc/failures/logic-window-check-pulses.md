# Window check read the pump's pulses instead of Vctrl

In the first logic bench run on the model, the nominal case (153.125 MHz, band 3, lock near 0.58 V) ended on band 4 with Vctrl at 1.10 V. The band search had kept band 3 correctly, but the Vctrl check 1.5 us later read Vctrl at 0.445 V and stepped the band up. clk_win rises on a clk_logic edge, which is a reference edge, so each comparator decision fell inside the pump's up or down pulse, when the drop across the 11 kohm filter resistor is on Vctrl. The pump is now held off (pump_en low) for the seven cycles of the check, and clk_win rises four cycles into that quiet stretch, when Vctrl has relaxed to C1's voltage. The nominal case then kept band 3.
