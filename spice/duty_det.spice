* ---------------------------------------------------------------------------
* duty_det.spice   RC averaging duty detector
* ---------------------------------------------------------------------------

.subckt duty_det vss out_p out_n det_p det_n

* ------------------------------------------------------------------ low-pass
xrp     out_p det_p vss              sky130_fd_pr__res_high_po w=0.35 l=9.1   $ 10 kohm with 1 pF, tau 10 ns
xrn     out_n det_n vss              sky130_fd_pr__res_high_po w=0.35 l=9.1
xcp     det_p vss                    sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4   $ 1 pF
xcn     det_n vss                    sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* ------------------------------------------------------------ wire estimates
cwdet_p det_p  vss 5f
cwdet_n det_n  vss 5f

.ends duty_det
