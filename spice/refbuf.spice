* ---------------------------------------------------------------------------
* refbuf.spice   Reference receiver with hysteresis
* ---------------------------------------------------------------------------

.subckt refbuf vdd vss ref_clk ref

* schmitt input stage
* small stacks keep the receiver near 10 uA with 1 ns edges
xp1     p1 ref_clk vdd vdd       sky130_fd_pr__pfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2     sq ref_clk p1 vdd        sky130_fd_pr__pfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
* long feedback devices give about 150 mV of hysteresis
xp3     p1 sq vss vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=1     ad=0.122 as=0.122 pd=1.42 ps=1.42
xn1     n1 ref_clk vss vss       sky130_fd_pr__nfet_01v8  w=0.5 l=0.15   ad=0.145 as=0.145 pd=1.58 ps=1.58
xn2     sq ref_clk n1 vss        sky130_fd_pr__nfet_01v8  w=0.5 l=0.15   ad=0.145 as=0.145 pd=1.58 ps=1.58
xn3     n1 sq vdd vss            sky130_fd_pr__nfet_01v8  w=0.42 l=1     ad=0.122 as=0.122 pd=1.42 ps=1.42

* square up, minimum
xp4     mid sq vdd vdd           sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4     mid sq vss vss           sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp5     refb mid vdd vdd         sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn5     refb mid vss vss         sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* drive the PFD, div2 and 15 fF of wire
xp6     ref refb vdd vdd         sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xn6     ref refb vss vss         sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire estimate
cwref    ref vss  15f
.ends refbuf
