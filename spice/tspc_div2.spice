* ---------------------------------------------------------------------------
* tspc_div2.spice   True single-phase clock divide-by-2
* ---------------------------------------------------------------------------

.subckt tspc_div2 vdd vss ck q

* input latch, takes qb while ck is low
* 1 um stacks divide 1.35 GHz at ss and 125 C, xn3 works alone
xp1     x1 qb vdd vdd            sky130_fd_pr__pfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2     n1 ck x1 vdd             sky130_fd_pr__pfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3     n1 qb vss vss            sky130_fd_pr__nfet_01v8  w=0.5 l=0.15   ad=0.145 as=0.145 pd=1.58 ps=1.58

* precharge and evaluate
xp4     n2 ck vdd vdd            sky130_fd_pr__pfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn5     n2 n1 y vss              sky130_fd_pr__nfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn6     y ck vss vss             sky130_fd_pr__nfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58

* output latch
xp7     qb n2 vdd vdd            sky130_fd_pr__pfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn8     qb ck z vss              sky130_fd_pr__nfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58
xn9     z n2 vss vss             sky130_fd_pr__nfet_01v8  w=1 l=0.15     ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer, drives the div4 clock phases
xp10    q qb vdd vdd             sky130_fd_pr__pfet_01v8  w=1.68 l=0.15  ad=0.487 as=0.487 pd=3.94 ps=3.94
xn10    q qb vss vss             sky130_fd_pr__nfet_01v8  w=0.84 l=0.15  ad=0.244 as=0.244 pd=2.26 ps=2.26

* wire estimate
cwq      q vss  5f
.ends tspc_div2
