# Detector set at the start of the settling run

After the pump gained its enable port, the settling run of the loop bench (typical corner, schematic) slipped a cycle within its first 20 reference cycles. Vctrl fell from the 0.90 V preset to 0.09 V, and the run needed about 3.5 us to settle where the first loop had settled well within 4 us.
The operating point had left the detector's dn flop set. The first reference edge then ended that pulse instead of starting its own, and every fb edge after it set dn until the next cycle's reference edge, so the pump ran down for most of each cycle although fb was 800 ps late.
The settling run now starts both detector flops clear with an initial condition on each flop's slave node, so the first reference edge meets a clear detector, as the start of the run intends. The transistor runs were not affected, since their detector starts clear in every run so far and their reference is placed on fb's first edge.
