* ---------------------------------------------------------------------------
* pfd.spice   Tristate phase-frequency detector
* ---------------------------------------------------------------------------

.subckt pfd vdd vss ref fb up dn

* set on rising edges
xflop_up vdd vss ref rst_n up pfd_flop
xflop_dn vdd vss fb  rst_n dn pfd_flop

* clear both once both are set
* No delay line is added. The nand, the slave pull-up and the output
* stage are sized so that their own delay sets the pulse at 110 to 190 ps
* over the corners, which keeps the pump out of its dead zone. Making any
* of them faster narrows the pulse.
* wide series nfets for a fast fall
xpa1    rst_n up vdd vdd         sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.1 ps=3.1
xpa2    rst_n dn vdd vdd         sky130_fd_pr__pfet_01v8  w=1.26 l=0.15  ad=0.365 as=0.365 pd=3.1 ps=3.1
xna1    rst_n up na vss          sky130_fd_pr__nfet_01v8  w=2.5 l=0.15   ad=0.725 as=0.725 pd=5.58 ps=5.58
xna2    na dn vss vss            sky130_fd_pr__nfet_01v8  w=2.5 l=0.15   ad=0.725 as=0.725 pd=5.58 ps=5.58

* wire estimate
cwup     up vss  5f
cwdn     dn vss  5f
.ends pfd

* --- flop set by a rising edge -----------------------------------------
.subckt pfd_flop vdd vss ck rst_n q

* local clock phases, minimum with pfets doubled
xp1     ckb ck vdd vdd           sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1     ckb ck vss vss           sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2     ckd ckb vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2     ckd ckb vss vss          sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* master, open while ck is low
* data tied low, so one nfet passes it
xn4     ma ckb vss vss           sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* The reset pulse lasts only a few gate delays, so it sets ma
* directly rather than through the keeper, which is too slow at ss.
xp3     ma rst_n vdd vdd         sky130_fd_pr__pfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
* master inverter, minimum
xp5     mb ma vdd vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn5     mb ma vss vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* keeper, weak so the gate overrides it
xp7     m2 mb vdd vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp8     ma ckb m2 vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* The pull-down half is cut by rst_n rather than by ck, so that
* nothing fights xp3 while the pulse sets ma. With ck low, xn4
* pulls the same way.
xn7     ma rst_n m3 vss          sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn8     m3 mb vss vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, open while ck is high
* minimum transmission gate, light node
xn9     sa ckd mb vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp9     sa ckb mb vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* nand with rst_n, wide, its pull-up sets the pulse width
xp10    sb sa vdd vdd            sky130_fd_pr__pfet_01v8  w=3 l=0.15     ad=0.87 as=0.87 pd=6.58 ps=6.58
xp11    sb rst_n vdd vdd         sky130_fd_pr__pfet_01v8  w=3 l=0.15     ad=0.87 as=0.87 pd=6.58 ps=6.58
xn10    sb sa s1 vss             sky130_fd_pr__nfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xn11    s1 rst_n vss vss         sky130_fd_pr__nfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
* keeper, weak so the gate overrides it
xp12    s2 sb vdd vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp13    sa ckd s2 vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn12    sa ckb s3 vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn13    s3 sb vss vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* output, 10 fF of pump input, wire and the nand
xp14    q sb vdd vdd             sky130_fd_pr__pfet_01v8  w=4 l=0.15     ad=1.16 as=1.16 pd=8.58 ps=8.58
xn14    q sb vss vss             sky130_fd_pr__nfet_01v8  w=2 l=0.15     ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pfd_flop
