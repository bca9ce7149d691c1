* ---------------------------------------------------------------------------
* cml_div2.spice   CML master-slave divide-by-2, AC-coupled clock
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------- latch
.subckt cml_div2_latch vdd vss d_p d_n ck_p ck_n q_p q_n tail_gate

* loads
xrl_p vdd q_p vss sky130_fd_pr__res_high_po w=1.41 l=5.7   $ 1.6 kohm, 0.6 V swing at 0.4 mA
xrl_n vdd q_n vss sky130_fd_pr__res_high_po w=1.41 l=5.7   $ 1.6 kohm, 0.6 V swing at 0.4 mA

* track pair
xm1 q_n d_p track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ 50 uA/um at full steering
xm2 q_p d_n track vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ 50 uA/um at full steering

* hold pair
xm3 q_n q_p hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32   $ pulls free running down to 5 GHz
xm4 q_p q_n hold vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32   $ pulls free running down to 5 GHz

* clock pair
xm5 track ck_p tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ lvt for tail headroom at slow-cold
xm6 hold  ck_n tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74   $ lvt for tail headroom at slow-cold

* tail
xm7 tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=16 ad=5.8 as=6.525 pd=44.64 ps=50.22   $ 16 x reference, 0.4 mA at 0.2 V

* wire estimates
cq_p q_p vss 3f
cq_n q_n vss 3f
.ends cml_div2_latch

* ---------------------------------------------------------------- divider
.subckt cml_div2 vdd vss in_p in_n out_p out_n ibias

* clock coupling
xcc_p in_p ck_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5                   $ 56 fF, the tank sees 20 fF and 40 kohm
xcc_n in_n ck_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5                   $ 56 fF, the tank sees 20 fF and 40 kohm

* clock bias
* The clock gates sit at 0.6 vdd rather than vdd/2. At vdd/2 the tail is
* left 0.1 V at slow-cold and loses a quarter of its current.
xrb_p ck_p bias vss sky130_fd_pr__res_high_po w=0.35 l=19              $ 20 kohm, 80 MHz high-pass
xrb_n ck_n bias vss sky130_fd_pr__res_high_po w=0.35 l=19              $ 20 kohm, 80 MHz high-pass
xrt1 vdd top1 vss sky130_fd_pr__res_high_po w=0.35 l=19                $ 2 of 5 units above
xrt2 top1 bias vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd1 bias bot1 vss sky130_fd_pr__res_high_po w=0.35 l=19               $ 3 of 5 units below
xrd2 bot1 bot2 vss sky130_fd_pr__res_high_po w=0.35 l=19
xrd3 bot2 vss vss sky130_fd_pr__res_high_po w=0.35 l=19
xcbias bias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                  $ 0.2 pF holds the bias node at AC ground

* tail reference
xmref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ unit finger of the tails

* master and slave
xmaster vdd vss out_n out_p ck_p ck_n master_p master_n ibias cml_div2_latch
xslave  vdd vss master_p master_n ck_n ck_p out_p out_n ibias cml_div2_latch

* wire estimates
cw_in_p  in_p  vss 5f
cw_in_n  in_n  vss 5f
cw_out_p out_p vss 5f
cw_out_n out_n vss 5f
cw_ibias ibias vss 10f
.ends cml_div2
