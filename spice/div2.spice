* ---------------------------------------------------------------------------
* div2.spice   Static divide-by-2 with asynchronous reset
* ---------------------------------------------------------------------------

.subckt div2 vdd vss ck rst_n q

* local clock phases, minimum with pfets doubled
xp1     ckb ck vdd vdd           sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn1     ckb ck vss vss           sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp2     ckd ckb vdd vdd          sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn2     ckd ckb vss vss          sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset polarity, minimum because rst_n is static
xp3     rst rst_n vdd vdd        sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn3     rst rst_n vss vss        sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* master, open while ck is low
* minimum transmission gate, light node
xn4     ma ckb q vss             sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp4     ma ckd q vdd             sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* nor with rst, series pfets at twice the width
xp5     m1 ma vdd vdd            sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xp6     mb rst m1 vdd            sky130_fd_pr__pfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn5     mb ma vss vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn6     mb rst vss vss           sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* keeper, weak so the gate overrides it
xp7     m2 mb vdd vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp8     ma ckb m2 vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn7     ma ckd m3 vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn8     m3 mb vss vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* slave, open while ck is high
* minimum transmission gate, light node
xn9     sa ckd mb vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp9     sa ckb mb vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
* nand with rst_n, series nfets at twice the width
xp10    sb sa vdd vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp11    sb rst_n vdd vdd         sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn10    sb sa s1 vss             sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
xn11    s1 rst_n vss vss         sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26
* keeper, weak so the gate overrides it
xp12    s2 sb vdd vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xp13    sa ckd s2 vdd            sky130_fd_pr__pfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn12    sa ckb s3 vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42
xn13    s3 sb vss vss            sky130_fd_pr__nfet_01v8  w=0.42 l=0.15  ad=0.122 as=0.122 pd=1.42 ps=1.42

* output, drives the logic, its own master and wire
xp14    q sb vdd vdd             sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xn14    q sb vss vss             sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire estimate
cwq      q vss  10f
.ends div2
