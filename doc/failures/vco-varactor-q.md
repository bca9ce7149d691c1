# VCO varactor Q in the kit's accumulation device

The first tank used the kit's sky130_fd_pr__cap_var_lvt in three staggered slices, and in the first eight-band sweep at tt the oscillation decayed in bands 3 to 7 at low vctrl (differential swing falling from 0.4 V to 0.02 V in band 7 within 5 ns).
An AC run of one varactor at 5 GHz showed the cause: its model puts a bias-dependent series resistance in the n-well path, which gives a Q of only 1.3 to 7 between the transition and accumulation, so the varactor alone loaded the tank below the pair's negative resistance.
The varactor is now a pfet_01v8 (W=2 L=0.5 a finger) with source, drain and n-well tied to the tuning node, whose model Q at 5 GHz stays above 100 over the window (265 for the largest slice with its coupling MIM at mid window).
Note that the pfet model carries no gate resistance, so this Q is optimistic and the layout must keep the gate fingers short and contacted at both ends.
