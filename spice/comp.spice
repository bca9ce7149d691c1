* ---------------------------------------------------------------------------
* comp.spice   StrongARM comparator, NMOS pair, chopped
* ---------------------------------------------------------------------------

.subckt comp vdd vss in_p in_n clk chop q

* ------------------------------------------------------------------- chopper
xinv1n  chop_b chop vss vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1p  chop_b chop vdd vdd          sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* direct path
xsw1n   in_p chop_b gate_p vss       sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ few kohm, settles the kickback in 1 ns
xsw1p   in_p chop gate_p vdd         sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ conducts near the supply
xsw3n   in_n chop_b gate_n vss       sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw3p   in_n chop gate_n vdd         sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* swapped path
xsw2n   in_n chop gate_p vss         sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw2p   in_n chop_b gate_p vdd       sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsw4n   in_p chop gate_n vss         sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw4p   in_p chop_b gate_n vdd       sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* --------------------------------------------------------------------- latch
xtail   tail clk vss vss             sky130_fd_pr__nfet_01v8 w=1    l=1    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ current-limited, keeps the pair out of deep inversion near the supply
xin1    drain_l gate_p tail vss      sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ 4 um2 a side, offset sigma near 3 mV
xin2    drain_r gate_n tail vss      sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74
xln1    left right drain_l vss       sky130_fd_pr__nfet_01v8 w=2    l=0.3  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16   $ long, to keep the latch's share of the offset small
xln2    right left drain_r vss       sky130_fd_pr__nfet_01v8 w=2    l=0.3  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlp1    left right vdd vdd           sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlp2    right left vdd vdd           sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* precharge
xrs1    left clk vdd vdd             sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2    right clk vdd vdd            sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs3    drain_l clk vdd vdd          sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4    drain_r clk vdd vdd          sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -------------------------------------------------------------------- output
* Each output drives its own inverter, so the latch below loads both sides
* equally whatever it holds.
xil1n   left_b left vss vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xil1p   left_b left vdd vdd          sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xir1n   right_b right vss vss        sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xir1p   right_b right vdd vdd        sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NOR set-reset latch
xna1n   hold right_b vss vss         sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xna2n   hold hold_b vss vss          sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xna1p   mid_l right_b vdd vdd        sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ series pair, 4 times the NMOS
xna2p   hold hold_b mid_l vdd        sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb1n   hold_b left_b vss vss        sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb2n   hold_b hold vss vss          sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb1p   mid_r left_b vdd vdd         sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb2p   hold_b hold mid_r vdd        sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Chop picks the inverted decision. Note that q follows chop at once, so chop
* must settle before the edge whose decision is used.
xmx1n   hold chop_b pick vss         sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx1p   hold chop pick vdd           sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmx2n   hold_b chop pick vss         sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx2p   hold_b chop_b pick vdd       sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* output buffer
xbf1n   pick_b pick vss vss          sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbf1p   pick_b pick vdd vdd          sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbf2n   q pick_b vss vss             sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ drives a flip-flop and 100 um of wire
xbf2p   q pick_b vdd vdd             sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------ wire estimates
cwin_p  in_p   vss 5f
cwin_n  in_n   vss 5f
cwclk   clk    vss 5f
cwchop  chop   vss 3f
cwq     q      vss 5f

.ends comp
