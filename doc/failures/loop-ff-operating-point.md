# Operating point of the whole top lost at ff

The loop bench's reference-idle run at ff (schematic, band 6, Vctrl held at 1.031 V) ran for 16 CPU minutes without finishing, against about 40 s at the other corners. ngspice's log showed gmin stepping, true gmin stepping and source stepping all failing on the operating point, after which it falls back on its transient operating point, a 10 us transient of the whole top.
The same deck converged with Vctrl held at 1.065 V, and at tt and ss at every Vctrl tried. The detector's two flops are bistable, and the start conditions hold the tanks and the CML divider away from balance, so the solver could wander between states of the flops.
The transistor decks now start both detector flops clear through an initial condition on each flop's slave node, as the settling run does. The operating point then converges at ff (by source stepping) and at tt and ss for Vctrl from 0.95 to 1.15 V.
