* ---------------------------------------------------------------------------
* txclk_top.spice   Transmit clock top level, blocks and coils
* ---------------------------------------------------------------------------
* Included by the benches, never listed as a cell. The leaf blocks come from
* their own files, and the coils from coil_vco.spice and coil_dilfd.spice,
* which each deck includes beside this file. The logic is not placed yet, so
* its controls (band, icp, preset, pump_en, dac, chop, clk_win) and its
* inputs are ports here.

.subckt txclk_top vdd vss ref_clk rst_n en preset pump_en band2 band1 band0 icp1 icp0
+ dac5 dac4 dac3 dac2 dac1 dac0 chop clk_win out_p out_n clk_logic fb2 q_duty q_hi
+ q_lo vctrl

* bias
xbias    vdd vss en ib_vco ib_dilfd ib_cml ib_outbuf icp_ref bias

* reference path
xrefbuf  vdd vss ref_clk ref refbuf
xdivref  vdd vss ref rst_n clk_logic div2

* phase detector, pump, filter
xpfd     vdd vss ref fb up dn pfd
xcp      vdd vss up dn pump_en icp1 icp0 icp_ref vctrl cp
xlpf     vctrl vss lpf
xpreset  vdd vss preset vctrl vref_lo vref_hi vpreset

* vctrl window comparators
* Each decision kicks Vctrl by tens of millivolts through the input pairs,
* so the logic clocks them (clk_win) only for the check after acquisition,
* never while the loop is locked.
xcomphi  vdd vss vctrl vref_hi clk_win vss q_hi comp
xcomplo  vdd vss vctrl vref_lo clk_win vss q_lo comp_lo

* oscillator and its coil
xvco     vdd vss vctrl band2 band1 band0 vco_p vco_n ib_vco vco
xlvco    vco_p vco_n vdd coil_vco

* tracking first divider and its coil
xdilfd   vdd vss vco_p vco_n vctrl band2 band1 band0 dil_p dil_n dil_ct ib_dilfd dilfd
xldilfd  dil_p dil_n dil_ct coil_dilfd

* divider chain
xcml     vdd vss dil_p dil_n cml_p cml_n ib_cml cml_div2
xcml2cmos vdd vss cml_p cml_n ck1g cml2cmos
xtspc    vdd vss ck1g ck600m tspc_div2
xdiv4    vdd vss ck600m rst_n fb div4
xdivfb   vdd vss fb rst_n fb2 div2

* output and duty detector
xoutbuf  vdd vss vco_p vco_n dac5 dac4 dac3 dac2 dac1 dac0 out_p out_n ib_outbuf outbuf
xdutydet vss out_p out_n det_p det_n duty_det
xcompdut vdd vss det_p det_n clk_logic chop q_duty comp

.ends txclk_top
