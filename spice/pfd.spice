* ---------------------------------------------------------------------------
* pfd.spice   Tristate phase-frequency detector
* ---------------------------------------------------------------------------

.subckt pfd vdd vss ref fb up dn

* set on rising edges
xflop_up vdd vss ref rst_n up pfd_flop
xflop_dn vdd vss fb  rst_n dn pfd_flop

* clear both once both are set
* The nand senses the outputs themselves, so the later output has crossed
* mid-supply before the reset starts. The loop through the nand, the slave
* nand and the three output stages sets the pulse at 108 to 183 ps over the
* corners with no delay line, which keeps the pump out of its dead zone.
* minimum pull-up, the release is not timed
xpa1    rst_n up vdd vdd         sky130_fd_pr__pfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
xpa2    rst_n dn vdd vdd         sky130_fd_pr__pfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide series nfets for a sharp fall
xna1    rst_n up na vss          sky130_fd_pr__nfet_01v8  w=4 l=0.15     ad=1.16 as=1.16 pd=8.58 ps=8.58
xna2    na dn vss vss            sky130_fd_pr__nfet_01v8  w=4 l=0.15     ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* master inverter, minimum, drives the keeper only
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
* A clocked inverter from the rails drives sa, so sa is settled at the
* rail when the reset arrives, even in the later flop, and the clear edge
* does not move with the offset.
* pull-up doubled, it sets the set edge
xp9a    c1 ma vdd vdd            sky130_fd_pr__pfet_01v8  w=2 l=0.15     ad=0.58 as=0.58 pd=4.58 ps=4.58
xp9b    sa ckb c1 vdd            sky130_fd_pr__pfet_01v8  w=2 l=0.15     ad=0.58 as=0.58 pd=4.58 ps=4.58
xn9b    sa ckd c2 vss            sky130_fd_pr__nfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn9a    c2 ma vss vss            sky130_fd_pr__nfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand with rst_n
* minimum, it only holds sb high once sa has been cleared
xp10    sb sa vdd vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* clear pull-up, part of the pulse width
xp11    sb rst_n vdd vdd         sky130_fd_pr__pfet_01v8  w=3 l=0.15     ad=0.87 as=0.87 pd=6.58 ps=6.58
* The rst_n nfet sits at sb, so it cuts the stack at once and keeps sa
* off the clear edge of sb.
xn11    sb rst_n s1 vss          sky130_fd_pr__nfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn10    s1 sa vss vss            sky130_fd_pr__nfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
* keeper, weak so the gate overrides it
xp12    s2 sb vdd vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp13    sa ckd s2 vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn12    sa ckb s3 vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn13    s3 sb vss vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
* Three stages at a fan-out near two bring q to the rail well before the
* clear edge at every corner, so both pulses are flat-topped and the
* later one is not cut short. The nfets of qa and q and the pfet of qb
* are enlarged because they carry the clear edge inside the reset loop.
xp14    qa sb vdd vdd            sky130_fd_pr__pfet_01v8  w=4 l=0.15     ad=1.16 as=1.16 pd=8.58 ps=8.58
xn14    qa sb vss vss            sky130_fd_pr__nfet_01v8  w=3 l=0.15     ad=0.87 as=0.87 pd=6.58 ps=6.58
xp15    qb qa vdd vdd            sky130_fd_pr__pfet_01v8  w=8 l=0.15     ad=2.32 as=2.32 pd=16.58 ps=16.58
xn15    qb qa vss vss            sky130_fd_pr__nfet_01v8  w=3 l=0.15     ad=0.87 as=0.87 pd=6.58 ps=6.58
* 10 fF of pump input, wire and the nand
xp16    q qb vdd vdd             sky130_fd_pr__pfet_01v8  w=10 l=0.15    ad=2.9 as=2.9 pd=20.58 ps=20.58
xn16    q qb vss vss             sky130_fd_pr__nfet_01v8  w=6 l=0.15     ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends pfd_flop
