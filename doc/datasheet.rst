..
   ---------------------------------------------------------------------------
   datasheet.rst   fescue-txclk datasheet
   ---------------------------------------------------------------------------

=============================================
fescue-txclk 4.8 to 5.0 GHz transmit clock
=============================================

1. Description
==============

fescue-txclk is an integer-N charge-pump PLL that multiplies a 150 to
156.25 MHz reference by 32 and drives a 4.8 to 5.0 GHz differential CML clock
into the final 2:1 stage of a 10 Gb/s serializer. It runs from one 1.8 V
supply (1.71 to 1.89 V) over -40 to 125 C on SKY130.

An NMOS cross-coupled LC VCO with a 3-bit MIM bank and a PMOS varactor drives
the output buffer and the first divider. The first divider is a tracking
differential-injection-locking frequency divider (DILFD), a second NMOS
cross-coupled tank at half the VCO frequency with an NMOS switch between its
outputs driven by the VCO. Its varactor takes the same Vctrl and its bank the
same band code, so its free-running frequency follows half the VCO frequency
over bands, Vctrl and corners. A CML divide-by-2, a converter to CMOS levels, a
TSPC divide-by-2 and a static divide-by-4 complete the feedback divider. A
tristate PFD drives a cascoded pump into a passive filter whose second
capacitor is the load of the two varactor networks. The control logic
(txclk_logic) starts the loop, picks the band, checks Vctrl, detects lock and
trims the output duty cycle.

Every table and figure in this sheet comes from the CI run of 6764dcf, which
ran ``signoff run signoff/txclk.toml`` and ``signoff run signoff/dilfd.toml``
on a clean clone of that commit. The DILFD's configuration ended SIGNOFF PASS
and the transmit clock's SIGNOFF OPEN, with one pending row (section 11). A
table names another run only where it must. The PFD, the pump and the model
bench's measure of the pump's gain changed after that run, so the figures that
depend on them come instead from ``signoff sim`` runs on the same netlists as
a sign-off run. The pfd bench's figures come from runs of a9e386b, and those
of the cp, model, loop and spur benches from runs of 46d99a0.

The five corners are listed below. The transistor loop's rows hold at tt, ss
and ff, the jitter rows at ss and ss_cold, the power row at tt, and every
other row at all five. A results table has a column for each corner, and its
cell is empty where the row or figure does not hold at that corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 14 54

   * - Corner
     - Supply (V)
     - Temperature (C)
     - Devices and passives
   * - tt
     - 1.80
     - 27
     - typical
   * - ss
     - 1.71
     - 125
     - slow, resistors and capacitors high
   * - ff
     - 1.89
     - -40
     - fast, resistors and capacitors low
   * - ss_cold
     - 1.71
     - -40
     - slow, resistors and capacitors high
   * - ff_hot
     - 1.71
     - 125
     - fast, resistors and capacitors low

Each figure says whether it comes from the model, from schematics or from the
extracted layout. The DILFD is the one block drawn (section 2.1), and every
bench that holds it simulates its extracted netlist with the other blocks as
schematics. The model is the real-number model fitted at each corner to block
runs on those netlists (section 9). layout/merge.py sorts and renumbers the
DILFD's extracted elements, so every extraction of the layout gives the same
netlist. Jitter and phase noise are always estimates. ``signoff sim CONFIG
BENCH --corner C`` runs the same benches one at a time. The plots are drawn by
``make plots`` from the folder of the CI run of 6764dcf, given in RUN.

2. Blocks
=========

Each analog block is one hand-written SPICE subcircuit in spice/, connected by
txclk_top. The coils are pi models with a Q of 10, outside the blocks. The
logic is SystemVerilog in rtl/, one module a file, and the model is
real-number SystemVerilog in model/, one module a block. The table lists the
blocks and the bench that judges each.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Block
     - Function
     - Bench
   * - bias
     - Beta multiplier with start-up, and the V/R leg for the pump
     - bias
   * - refbuf
     - Reference receiver with hysteresis
     - dividers
   * - div2
     - Static divide-by-2 with reset, for clk_logic and fb2
     - dividers
   * - pfd
     - Tristate PFD with a reset delay against the dead zone
     - pfd
   * - cp
     - Cascoded pump steered at the cascode drains, 2-bit trim, pump_en
       gating up and dn while the PFD runs on
     - cp
   * - lpf
     - R of 12.6 kohm (two res_high_po units) and C1 of 110 pF, with no C2
       MIM
     - model, loop
   * - vpreset
     - Preset tap at vdd/2 and the window references
     - bias
   * - comp, comp_lo
     - Clocked comparators, NMOS and PMOS input
     - comp_trip
   * - vco
     - NMOS cross-coupled LC VCO, 3-bit bank, PMOS varactor slices fed
       through 2.0 kohm
     - vco_tune, vctrl_ac
   * - dilfd
     - Tracking DILFD, injection gate AC-coupled, varactor slices fed through
       9.3 kohm, drawn in Magic (section 2.1)
     - dilfd_track, dilfd_free, and dilfd_lock alone
   * - cml_div2, cml2cmos
     - CML master-slave divide-by-2 with AC-coupled clock, CML to CMOS
       converter
     - cml_div2
   * - tspc_div2, div4
     - TSPC divide-by-2 and static divide-by-4
     - dividers
   * - outbuf, duty_det
     - CML buffer with a 6-bit differential offset DAC, RC low-pass of each
       output
     - outbuf
   * - txclk_logic
     - Sequencer, band search, Vctrl check, lock detect, registers and duty
       SAR (section 3)
     - logic
   * - model
     - Real-number model of every block, run with the logic RTL (section 9)
     - model, loop

2.1 Drawn DILFD
---------------

The DILFD is the one block drawn so far. layout/dilfd.tcl places the kit's
Magic device generators in rows and draws straight wires between them, and
``make layout`` runs it and writes build/layout/dilfd.gds. The tank_p half lies
left of the centre line and the tank_n half mirrors it. From the bottom, the
rows hold the bias mirror, the centre-tap source and the varactor bias ladder,
then the injection switch with its dummy, the cross-coupled pair, the fixed
MIM, the three bank bits and the four varactor slices. tank_p and tank_n run
on 3 um metal4 spines over their MIM columns, and the coil connects at their
metal5 pins and at ct, also on metal5. Every port is labelled on metal in the
top cell. Each resistor is one snake device of the generator, and vss is the
only net that taps the substrate. The layout is shown at the end of this
section.

The cell is extracted for capacitance only. layout/extract.tcl runs Magic's
extraction, and layout/merge.py merges parallel fingers into one device with
m, with the diffusion areas and perimeters summed on each terminal. The
sign-off's LVS matches this netlist against spice/dilfd.spice, and every bench
that holds the DILFD simulates it, in both configurations. merge.py merged
135 fingers into 27 transistors in the CI run. The figures of the drawn cell
are given below, from the DILFD's configuration of that run and its extracted
netlist.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Source
   * - Area (um2)
     - 18018
     - lvs, layout
   * - DRC violations, antenna rules not run
     - 0
     - drc, layout
   * - Devices and ports matched by LVS
     - 68, 12
     - lvs, layout
   * - Extracted capacitance, all nets (fF)
     - 720.3
     - pex, extracted layout
   * - Extracted capacitance on tank_p, tank_n (fF)
     - 51.3, 55.5
     - extracted netlist
   * - of which to vss, and between tank_p and tank_n (fF)
     - 11.1 and 14.3, 7.3
     - extracted netlist
   * - Extracted capacitance on the varactors' tuning node (fF)
     - 73.2
     - extracted netlist

The drawn cell's wiring adds capacitance to the tank that the schematic did
not carry, so the fixed MIM is 5.24 um a side and the bank plates are 3.89,
5.58 and 7.97 um a side. The larger plates restore each bit's step, which the
plates' bottom-plate capacitance shortens when the bit is off. The attempts
are given in the failure note "Drawn DILFD below half the VCO, and its band
steps short".

The DILFD alone (dilfd_lock) is driven by a sine through the VCO tank's
measured resistance, at the VCO's measured swing and common mode, at the
lowest-frequency setting (band 7, Vctrl 0.35 V) and the highest (band 0,
Vctrl vdd - 0.35 V). The swing, common mode and resistance come from the
VCO's own runs in the bench (schematic), and the DILFD's bias comes from the
bias block, as in the loop. Each side of twice the free-running frequency is
bisected between 0 and 16% in 1% steps, so a range is a lower bound and 15%
means that the whole search locked. The DILFD's configuration holds tt, ss and
ff. The figures are given below (dilfd_lock, extracted DILFD).

.. list-table::
   :header-rows: 1
   :widths: 30 10 12 12 12 12 12

   * - Figure
     - Limit
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Free-running frequency, band 7 and band 0 (GHz)
     -
     - 2.219, 2.741
     - 2.126, 2.659
     - 2.323, 2.830
     -
     -
   * - Locking range, band 7, below and above (%)
     - >= 3
     - 10, 10
     - 4, 4
     - 15, 15
     -
     -
   * - Locking range, band 0, below and above (%)
     - >= 3
     - 15, 15
     - 13, 13
     - 15, 15
     -
     -
   * - dilfd_locking_range, least of the four (%)
     - >= 3
     - 10
     - 4
     - 15
     -
     -
   * - Drive swing a side, band 7 and band 0 (V)
     -
     - 0.297, 0.552
     - 0.226, 0.501
     - 0.363, 0.604
     -
     -
   * - Tank resistance of the drive, band 7 and band 0 (ohm)
     -
     - 178.6, 293.6
     - 154.7, 272.5
     - 203.3, 315.7
     -
     -

At ss in band 7 the range reads 4%, a lower bound set by the bench's 1% steps
and its 15-cycle window (failure note "DILFD lock test opened too early, then
too short").

.. figure:: dilfd_layout.png

   Drawn DILFD, build/layout/dilfd.gds of the CI run of 6764dcf.

3. Logic
========

3.1 Ports
---------

txclk_logic runs on clk_logic, the reference divided by 2 (75 to
78.125 MHz). Its ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Port
     - Dir
     - Description
   * - clk_logic
     - in
     - Reference divided by 2, 75 to 78.125 MHz
   * - rst_n
     - in
     - Asynchronous reset, active low, synchronised inside
   * - fb2
     - in
     - Feedback divided by 2, in its own clock domain
   * - q_hi
     - in
     - High when Vctrl is above vdd - 0.45 V (comp)
   * - q_lo
     - in
     - High when Vctrl is above 0.45 V (comp_lo)
   * - q_duty
     - in
     - Duty comparator, whose cell inverts its own decision while chop is
       high
   * - reg_addr[3:0], reg_wdata[7:0], reg_we
     - in
     - Register write, synchronous to clk_logic
   * - reg_rdata[7:0]
     - out
     - Register read, registered, one cycle after reg_addr
   * - en
     - out
     - Bias enable
   * - preset
     - out
     - Holds Vctrl at vdd/2
   * - pump_en
     - out
     - Lets up and dn reach the pump
   * - clk_win
     - out
     - Clock of both window comparators, one pulse in each Vctrl check
   * - chop
     - out
     - Swaps the duty comparator's inputs
   * - band[2:0]
     - out
     - Bank code of the VCO and the DILFD. Code 0 is the fastest band
   * - icp[1:0]
     - out
     - Pump trim
   * - dac[5:0]
     - out
     - Duty DAC code
   * - lock
     - out
     - Lock indicator

fb2 drives two free-running 4-bit Gray counters in its own domain, one on
each edge, and clk_logic samples both through two-flop synchronisers. Every
count in the logic is a difference of these samples, so a dead fb2 counts
zero and nothing waits on a handshake.

3.2 Start-up and calibration
----------------------------

After reset the bias is off, preset is closed, pump_en is low and the band
code is 4. The sequence below then runs without software. Cycles are
clk_logic cycles.

1. en rises and the logic waits 32 cycles for the bias and both oscillators,
   with Vctrl held at vdd/2 by the preset.
2. The band is searched from the top bit down in three steps. Each trial
   settles for 16 cycles and then counts both fb2 edges over 64 cycles, which
   gives 128 on target. A set bank bit adds capacitance and lowers the
   frequency, so a trial bit is kept when the window reads at least 127.
3. preset opens and pump_en rises. The loop acquires for 118 cycles (1.5 us
   at 78.125 MHz).
4. pump_en falls for a 7-cycle Vctrl check, so that the comparators see the
   voltage on C1 rather than the pump's pulses across R. clk_win pulses once,
   in the fourth cycle. Vctrl above vdd - 0.45 V steps the band code down
   (faster), and below 0.45 V steps it up, after which the loop acquires
   again. At most two steps are taken.
5. pump_en rises and lock detection starts. A running count of fb2 edges
   less two a cycle is kept and never cleared. Lock is asserted when it stays
   within one count of its starting value for 128 cycles, and loss of lock is
   flagged when it drifts by three counts from where lock was found.
6. After lock the duty SAR runs a 6-bit search with chop low and again with
   chop high, 6 cycles a decision, and loads the mean of the two codes, which
   cancels the comparator's offset. duty_fail is set when either search ends
   at code 0 or 63.

cal_fail is set when the comparators report Vctrl both above and below the
window, when the check asks for a step beyond band 0 or band 7 or for a third
step, and when lock does not follow a passing check within 256 cycles. The
pump then stays enabled at the last band. With relock set, a loss of lock
restarts the sequence from step 1. With manual band set, steps 2 to 4 are
skipped and the forced band is used.

3.3 Registers
-------------

The register map is given below (rtl/txclk_registers.sv). Unused bits read 0
and addresses 6 to 15 read 0.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 14 10 48

   * - Addr
     - Name
     - Bits
     - Access
     - Reset
     - Contents
   * - 0
     - CTRL
     - 3:0
     - read, write
     - 0x01
     - bit 0 enable, bit 1 manual band, bit 2 manual duty, bit 3 relock on
       loss of lock
   * - 1
     - BAND
     - 2:0
     - read, write
     - 0x04
     - Write: forced band (reset 4). Read: band in use
   * - 2
     - ICP
     - 1:0
     - read, write
     - 0x02
     - Pump trim, 106, 160, 214 and 268 uA for codes 0 to 3. The loop is
       designed at code 2
   * - 3
     - DUTY
     - 5:0
     - read, write
     - 0x20
     - Write: forced DAC code (reset 32). Read: DAC code in use
   * - 4
     - STATUS
     - 5:0
     - read, bit 1 cleared by writing 1
     - 0x00
     - bit 0 lock, bit 1 loss of lock (sticky, and writing 1 clears it and
       restarts lock detection), bit 2 cal_fail, bit 3 duty_fail, bit 4 search
       done, bit 5 duty trim done
   * - 5
     - COUNT
     - 7:0
     - read
     - 0x00
     - fb2 edges in the last search window (128 on target), held at 255

3.4 Implementation
------------------

The logic is placed and routed on sky130_fd_sc_hd by OpenROAD-flow-scripts
(flow/run.sh), with Yosys reading the RTL through its slang front end. The die
is 174.9 um square at 35% core utilization. clk_logic and fb2 are each
constrained at 12.8 ns (78.125 MHz) and declared asynchronous to each other,
because fb2's counts reach clk_logic only through the two-flop synchronisers.
The other ports carry 2.56 ns of input or output delay against clk_logic, and
every path is derated by 5% (0.95 early, 1.05 late). The flow repairs timing
at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners
together, with a 0.1 ns hold margin.

The flow bench (benches/flow.py) then reads the final database once for each
corner, with that corner's Liberty alone and OpenRCX parasitics from the kit's
max rules at the slow corner, min rules at the fast one and nominal rules at
the typical one. Setup slack includes recovery checks and hold slack includes
removal checks. The violations count the detailed router's last DRC report, a
DRC and an antenna check of the final database, and slew and capacitance
violations at both corners. The flow bench runs at no corner of the sign-off.
Its figures are given below (flow bench, CI run of 6764dcf).

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Figure
     - Value
     - Source
   * - Standard cells after synthesis (187 flip-flops)
     - 980
     - synthesised netlist
   * - Cell area after synthesis (um2)
     - 9751
     - synthesised netlist
   * - Standard cells, without fill and tap cells
     - 1062
     - routed layout
   * - Cell area (um2)
     - 10916
     - routed layout
   * - Power estimate (mW)
     - 1.55
     - routed layout
   * - Violations
     - 0
     - routed layout
   * - Setup slack, slow corner (ns)
     - 5.546
     - routed layout
   * - Hold slack, slow corner (ns)
     - 0.310
     - routed layout
   * - Setup slack, fast corner (ns)
     - 9.098
     - routed layout
   * - Hold slack, fast corner (ns)
     - 0.113
     - routed layout

The power is an estimate from OpenROAD's report_power at the typical corner
(tt, 25 C, 1.80 V), with both clocks at 78.125 MHz and 0.1 transitions a clock
period at the other inputs, propagated through the logic without simulation.
Sequential cells take 45% of it and the clock tree 38%. Beside the 25.27 mW
that the loop bench's ten-cycle run draws at tt with every analog block on
transistors and the logic excluded (section 4.1), the logic would bring the
total to about 26.8 mW, against 36 mW.

4. Results
==========

4.1 Specification rows
----------------------

The table gives every row of the specification at the five corners. The run
column names the bench and what it simulates. Schematic means the blocks'
schematics, and extracted DILFD means the schematics with the DILFD's
extracted netlist in its place. The model rows are the worst over 32
reference frequencies from 150 to 156.25 MHz, and the loop bench's two kinds
of run are described in section 9. The model, loop and spur rows come from
signoff sim runs of 46d99a0 (section 1). The logic and flow rows have no
process corner, and the sign-off lists them under tt.

.. list-table::
   :header-rows: 1
   :widths: 24 11 9 9 9 9 9 20

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - Run
   * - Lowest output frequency (GHz)
     - <= 4.8
     - 4.391
     - 4.208
     - 4.613
     - 4.184
     - 4.653
     - vco_tune, schematic
   * - Highest output frequency (GHz)
     - >= 5.0
     - 5.420
     - 5.223
     - 5.590
     - 5.200
     - 5.668
     - vco_tune, schematic
   * - Worst band overlap, share of a step (%)
     - >= 20
     - 90.2
     - 63.6
     - 89.3
     - 73.4
     - 83.3
     - vco_tune, schematic
   * - DILFD lowest divided input, tracking (GHz)
     - <= 4.7
     - 4.426
     - 4.230
     - 4.658
     - 4.212
     - 4.687
     - dilfd_track, extracted DILFD
   * - DILFD highest divided input, tracking (GHz)
     - >= 5.1
     - 5.498
     - 5.282
     - 5.703
     - 5.244
     - 5.761
     - dilfd_track, extracted DILFD
   * - DILFD alone, least locking range (%)
     - >= 3
     - 10
     - 4
     - 15
     -
     -
     - dilfd_lock, extracted DILFD (DILFD configuration)
   * - Loop bandwidth, worst over 32 references (MHz)
     - 2 to 4
     - 3.355
     - 3.640
     - 3.472
     - 2.033
     - 2.281
     - model
   * - Loop peaking, worst (dB)
     - <= 1
     - 0.824
     - 0.657
     - 0.850
     - 0.891
     - 0.626
     - model
   * - Lock time from reset, worst (us)
     - <= 15
     - 7.443
     - 9.374
     - 7.050
     - 11.446
     - 7.050
     - model
   * - Vctrl margin to the pump's compliance (mV)
     - >= 50
     - 299.1
     - 218.3
     - 318.4
     - 291.8
     - 226.8
     - model
   * - Integrated jitter, 10 kHz to 20 MHz, estimate (ps)
     - <= 1.5, stretch 1.2
     -
     - 0.415
     -
     - 1.207
     -
     - model bench noise budget, schematic and extracted DILFD
   * - Reference spur (dBc)
     - <= -42, stretch -45
     - -91.01
     - -104.40
     - -98.96
     - -77.73
     - -76.07
     - spur, extracted DILFD and fitted VCO integrator
   * - Duty cycle after trim, at the corner (%)
     - 48 to 52
     - 49.978
     - 49.990
     - 49.977
     - 49.995
     - 49.949
     - duty, extracted DILFD
   * - Duty cycle after trim, 10 mismatch samples at tt (%)
     - 48 to 52
     - 49.697 to 50.060
     -
     -
     -
     -
     - duty, extracted DILFD
   * - Supply power in lock, logic excluded (mW)
     - <= 36 at tt
     - 25.27
     -
     -
     -
     -
     - loop, ten-cycle run, extracted DILFD
   * - Settled phase error, peak to peak (ps)
     - <= 5
     - 0.049
     - 0.168
     - 0.027
     -
     -
     - loop, settling run, extracted DILFD
   * - Phase error at the start of the settling run (ps)
     - >= 500
     - 540.9
     - 540.7
     - 541.3
     -
     -
     - loop, settling run, extracted DILFD
   * - VCO cycles per reference cycle
     - 31.99 to 32.01
     - 32.000
     - 32.000
     - 32.000
     -
     -
     - loop, ten-cycle runs, extracted DILFD
   * - Sign of the Vctrl correction
     - +1
     - +1
     - +1
     - +1
     -
     -
     - loop, ten-cycle runs, extracted DILFD
   * - Model against the settling run, phase step (%)
     - <= 20
     - 5.22
     - 4.54
     - 7.47
     -
     -
     - loop, settling run and model, extracted DILFD
   * - Logic bench failures, cases
     - 0, at least 4
     - 0, 22
     -
     -
     -
     -
     - logic, RTL and model
   * - Outputs unknown after reset
     - 0
     - 0
     -
     -
     -
     -
     - logic, RTL in Icarus
   * - Flow violations, slack at slow and fast Liberty (ns)
     - 0, >= 0
     - 0, 0.310, 0.113
     -
     -
     -
     -
     - flow, routed layout

Every row is met at every corner where it holds. The settled phase error at
tt is judged twice, as lock_typical and as lock_corners. The spur's stretch
row is met, at -76.07 dBc at ff_hot against -45 dBc. The jitter's stretch row
is missed at ss_cold, at 1.207 ps against 1.2 ps (section 7), and stays on the
pending list (section 11).

4.2 Own rows
------------

The project's own rows hold the block budgets that the loop relies on. The
table gives each at the five corners. Where a bench prints a row twice at one
corner (two instances or two input frequencies), the table gives the figure
further from its target, or both for the PFD's reset pulse. The benches that
hold the DILFD (vctrl_ac, dilfd_track, dilfd_free, cml_div2) simulate its
extracted netlist with the other blocks as schematics, and the others
simulate schematics alone. The cp, model and loop rows come from signoff sim
runs of 46d99a0 and the pfd rows from signoff sim runs of a9e386b
(section 1).

.. list-table::
   :header-rows: 1
   :widths: 30 12 9 9 9 9 9 13

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
     - Bench
   * - own_pump_compliance_low (V)
     - <= 0.35
     - 0.216
     - 0.252
     - 0.189
     - 0.171
     - 0.269
     - cp
   * - own_pump_compliance_high, margin over vdd - 0.35 V (V)
     - >= 0
     - 0.098
     - 0.085
     - 0.104
     - 0.119
     - 0.064
     - cp
   * - own_pump_off_current, pump_en low (uA)
     - <= 1
     - 6.7e-06
     - 2.0e-05
     - 8.5e-05
     - 8.9e-05
     - 2.8e-05
     - cp
   * - own_vctrl_load_min, 1 MHz (pF)
     - >= 1.2
     - 1.391
     - 1.262
     - 1.460
     - 1.528
     - 1.213
     - vctrl_ac
   * - own_vctrl_load_max, 1 MHz (pF)
     - <= 2.4
     - 2.280
     - 2.107
     - 2.338
     - 2.310
     - 2.066
     - vctrl_ac
   * - own_vco_tune_transfer, 20 MHz
     - >= 0.707
     - 0.939
     - 0.934
     - 0.948
     - 0.931
     - 0.953
     - vctrl_ac
   * - own_kvco_mid (MHz/V)
     - 170 to 230
     - 202.6
     - 194.1
     - 215.8
     - 199.9
     - 240.5, missed
     - vco_tune
   * - own_dilfd_lock_low_4p7 (%)
     - >= 3
     - 10.5
     - 3.5
     - 15.5
     - 7.5
     - 8
     - dilfd_track
   * - own_dilfd_lock_high_4p7 (%)
     - >= 3
     - 10.5
     - 6
     - 15.5
     - 9.5
     - 8
     - dilfd_track
   * - own_dilfd_lock_low_5p1 (%)
     - >= 3
     - 14.5
     - 7
     - 15.5
     - 11.5
     - 12
     - dilfd_track
   * - own_dilfd_lock_high_5p1 (%)
     - >= 3
     - 14.5
     - 9.5
     - 15.5
     - 14.5
     - 10
     - dilfd_track
   * - own_dilfd_tracking (%)
     - <= 1.5
     - 0.31
     - 0.87
     - 1.11
     - 0.65
     - 0.80
     - dilfd_free
   * - own_cml_ratio
     - 1.999 to 2.001
     - 2.00001
     - 2.00001
     - 2.00001
     - 2.00012
     - 2.00002
     - cml_div2
   * - own_cml_ratio_dilfd
     - 3.99 to 4.01
     - 4.00015
     - 4.00049
     - 3.99992
     - 4.00047
     - 4.00013
     - cml_div2
   * - own_tspc_ratio
     - 1.999 to 2.001
     - 1.99997
     - 1.99996
     - 1.99988
     - 1.99988
     - 1.99995
     - dividers
   * - own_div4_ratio
     - 3.999 to 4.001
     - 4.00002
     - 4.00012
     - 4.00025
     - 4.00026
     - 4.00004
     - dividers
   * - own_div2_ratio
     - 1.999 to 2.001
     - 2.00005
     - 2.00001
     - 1.99999
     - 2.00000
     - 1.99999
     - dividers
   * - own_pfd_reset_pulse (ps)
     - 100 to 200
     - 141.7, 141.8
     - 182.6, 182.6
     - 107.9, 107.9
     - 174.9, 174.9
     - 144.4, 144.6
     - pfd
   * - own_loop_bandwidth_near_lock, at the lock point of highest Kvco (MHz)
     - 2 to 4
     - 3.247
     - 3.640
     - 3.436
     - 2.735
     - 3.187
     - model
   * - own_loop_peaking_near_lock, at the same point (dB)
     - <= 1
     - 0.606
     - 0.564
     - 0.706
     - 0.631
     - 0.519
     - model
   * - own_loop_bandwidth_least_kvco, at the lock point of least Kvco (MHz)
     - 2 to 4
     - 3.038
     - 2.893
     - 2.873
     - 2.033
     - 2.281
     - model
   * - own_loop_peaking_least_kvco, at the same point (dB)
     - <= 1
     - 0.460
     - 0.506
     - 0.592
     - 0.823
     - 0.589
     - model
   * - own_pfd_sign
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - pfd
   * - own_comp_low_decides, own_comp_high_decides,
       own_comp_duty_decides, own_comp_chop_inverts
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - comp_trip
   * - own_bias_start (ns)
     - <= 400
     - 103.2
     - 123.2
     - 81.8
     - 215.3
     - 79.5
     - bias
   * - own_outbuf_amplitude (mV)
     - >= 250
     - 300.1
     - 286.0
     - 305.3
     - 291.9
     - 266.8
     - outbuf
   * - own_duty_trim_low, DAC code 0 (%)
     - <= 46
     - 44.78
     - 44.77
     - 44.35
     - 44.94
     - 44.64
     - outbuf
   * - own_duty_trim_high, DAC code 63 (%)
     - >= 54
     - 55.02
     - 55.01
     - 55.45
     - 54.83
     - 55.17
     - outbuf
   * - own_rest_drift (ps a cycle)
     - <= 0.05
     - 0.0036
     - 0.0180
     - 0.0021
     -
     -
     - loop
   * - own_logic_lint, own_logic_latches, own_logic_synthesis
     - 0
     - 0
     -
     -
     -
     -
     - logic

Every own row is met at every corner except own_kvco_mid at ff_hot, where the
VCO's gain in the middle of the Vctrl window is 240.5 MHz/V against 170 to
230 MHz/V (section 11). own_rest_drift holds at tt, ss and ff with the
transistor loop, and the logic rows have no corner.

5. Loop dynamics
================

The loop is a third-order type-II loop. Its budget is given below, with the
block figures measured for it. The pump's figures come from signoff sim runs
of 46d99a0 and the others from the CI run of 6764dcf.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Parameter
     - Value
   * - Pump current
     - 214 uA at trim code 2 from the V/R leg, so Icp R moves only with the
       supply and resistor matching. The cp bench at tt gives 105.6, 159.3,
       213.8 and 267.8 uA up and 107.0, 160.4, 214.2 and 268.0 uA down for
       codes 0 to 3 (schematic)
   * - PFD and pump gain on the loop's Vctrl node
     - 0.64 to 0.99 times the pump's DC current per unit of phase, with fb's
       phase moving 5 ps at 4 MHz (model bench, below)
   * - R, C1
     - 12.6 kohm (two res_high_po units), 110 pF cap_mim_m3_1
   * - C2
     - No MIM. The varactor networks of both tanks, 1.213 to 2.338 pF at
       1 MHz over the five corners and the Vctrl window (vctrl_ac, extracted
       DILFD)
   * - Tuning feeds
     - 2.0 kohm (VCO) and 9.3 kohm (DILFD). The feed poles measure 55 to
       76 MHz in the VCO and 44 to 60 MHz in the DILFD, and the VCO's tuning
       node is at least 0.931 of Vctrl at 20 MHz (vctrl_ac, extracted DILFD)
   * - Kvco in the middle of the window
     - 200 MHz/V +-15% (vco_tune: 194.1 to 240.5 MHz/V, schematic, missed at
       ff_hot)
   * - Divide ratio
     - 32

Each tank feeds its varactor slices from Vctrl through its own resistor, so
Vctrl sees a network and not a capacitor. The model bench measures the Vctrl
port's admittance and its transfer to both tuning nodes with AC runs, at the
central band and vdd/2 for the model and along each lock band at most 0.1 V
apart for the linear loop. The deck holds the varactor networks of both
tanks, the preset and the comparators, and the idle pump on three sources at
the same Vctrl, so the network without the pump is measured as well. The
model takes a fit of a direct capacitor and RC branches. Two branches carry
the tuning feeds. The next carries the slow relaxation of the varactor
slices' own gate bias networks, which puts part of the load behind a pole
near the loop bandwidth. The fitted parameters are given below (model bench,
signoff sim runs of 46d99a0, fitted to the schematics with the extracted
DILFD). Icp R and R C1 are products of the fitted values.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Central band
     - 4
     - 2
     - 6
     - 2
     - 6
   * - Pump current at code 2, up and down (uA)
     - 210.7, 213.6
     - 167.8, 167.0
     - 265.0, 272.0
     - 180.1, 186.8
     - 220.6, 219.1
   * - Gain over the DC current at vdd/2, and resting phase, fb after ref (ps)
     - 0.921, 16.69
     - 0.915, 9.04
     - 0.947, 18.36
     - 0.990, 12.17
     - 0.924, 13.05
   * - The same at the lock point of least Kvco
     - 0.933, 9.87
     - 0.872, 19.66
     - 0.957, 6.64
     - 0.906, 30.28
     - 0.867, 22.02
   * - The same at the lock point of highest Kvco
     - 0.880, 21.95
     - 0.922, 5.46
     - 0.917, 19.86
     - 0.639, 52.66
     - 0.911, 10.74
   * - Pump compliance, low and high (V)
     - 0.215, 1.540
     - 0.255, 1.435
     - 0.190, 1.640
     - 0.170, 1.475
     - 0.270, 1.420
   * - R (kohm), C1 (pF)
     - 12.58, 110.5
     - 15.05, 124.0
     - 10.52, 97.8
     - 13.81, 124.0
     - 11.45, 97.8
   * - Icp R (V)
     - 2.65
     - 2.53
     - 2.79
     - 2.49
     - 2.53
   * - R C1 (us)
     - 1.39
     - 1.87
     - 1.03
     - 1.71
     - 1.12
   * - Direct capacitance (pF)
     - 0.503
     - 0.484
     - 0.540
     - 0.457
     - 0.516
   * - Feed branches, R (kohm) and C (pF)
     - 3.49, 0.585 and 4.65, 0.568
     - 2.63, 0.834 and 9.71, 0.306
     - 13.86, 0.130 and 2.37, 0.960
     - 3.05, 0.772 and 5.67, 0.530
     - 4.30, 0.388 and 3.81, 0.587
   * - Feed branch poles (MHz)
     - 78, 60
     - 73, 54
     - 88, 70
     - 68, 53
     - 95, 71
   * - Relaxation branch R (kohm), C (pF), pole (MHz)
     - 137.8, 0.439, 2.6
     - 200.8, 0.360, 2.2
     - 99.6, 0.513, 3.1
     - 175.6, 0.430, 2.1
     - 120.3, 0.420, 3.2
   * - Fourth branch R (kohm), C (pF), pole (kHz)
     -
     -
     -
     -
     - 4427, 14.02, 2.6
   * - Worst error of the fit (%)
     - 0.45
     - 0.59
     - 0.51
     - 0.36
     - 0.40

The pump's gain in the loop is its charge per unit of phase on Vctrl as the
loop has it, and not its DC current. The loop has no C2, so Vctrl carries
about 0.5 pF of direct capacitance with the filter resistor behind it, and
during each pump pulse it moves by the pulse's net charge over that
capacitance. The leading side's steered cascode drain follows Vctrl while its
switch is on and takes part of its source's current. At mid-rail at ss_cold
the transmission gates are weak, and the drain node moves further. The model
bench therefore drives the reference receiver, the PFD, the pump at code 2 and
the transistor filter into a Vctrl node that carries every other load as the
fit of the network measured without the pump, and moves fb's phase 5 ps at
4 MHz. The charge and the lag of each cycle after the first 50 ns are fitted
at 4 MHz, and the ratio of their phasors is the gain. A run whose resting phase
lies more than 20 ps from its centre is run once more, centred at that rest.

The gain is measured at three points of each corner. At vdd/2 on the central
band it sets the model's pump currents, which are the DC currents scaled by
the gain over the DC current at code 2. At the lock points of least and
highest Kvco it is measured on that point's own network, and the own rows
own_loop_bandwidth_least_kvco, own_loop_peaking_least_kvco,
own_loop_bandwidth_near_lock and own_loop_peaking_near_lock hold the loop
there (section 4.2). Every other lock point takes the gain interpolated in
Vctrl between the three points, held flat beyond them. Over the three points
and the five corners the gain is 0.64 to 0.99 times the DC current (failure
note "Detector and pump: 0.64 to 0.99 of the DC current per picosecond on the
loop's own Vctrl node"). The pump's cascodes, and the reference units that
bias them, are half the width that headroom alone would take, so the steered
drains take less of each net charge, and the output sources are sized for the
gain as measured here.

Bandwidth and peaking are taken from the linear loop at the lock point of
each of the 32 reference frequencies, with the gain interpolated in Vctrl as
above, R and C1 fitted at that corner, the network measured along the lock
band and interpolated in Vctrl, the network's transfer to the voltage that
sets the VCO's frequency (section 5.1), and the local Kvco from the band's
tuning table. The row's bandwidth is the one nearest a limit of 2 to 4 MHz.
The bench also prints each lock point that falls outside the loop budget's
corner window (at least 2.2 MHz, at most 0.7 dB), and the table counts them.
The results are given below (model bench, signoff sim runs of 46d99a0).

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Lock bands
     - 3 to 5
     - 1 to 3
     - 5 to 7
     - 1 to 2
     - 5 to 7
   * - Vctrl at the lock points (V)
     - 0.514 to 1.168
     - 0.473 to 1.108
     - 0.703 to 1.322
     - 0.462 to 1.058
     - 0.625 to 1.193
   * - Kvco at the lock points (MHz/V)
     - 193.6 to 226.4
     - 212.4 to 252.4
     - 170.9 to 220.4
     - 151.4 to 282.4
     - 160.1 to 217.3
   * - Reference, band and Vctrl of the least Kvco
     - 150.000 MHz, 5, 1.162 V
     - 152.016 MHz, 2, 0.671 V
     - 150.605 MHz, 7, 1.174 V
     - 153.024 MHz, 1, 0.462 V
     - 152.621 MHz, 7, 1.193 V
   * - Reference, band and Vctrl of the highest Kvco
     - 154.839 MHz, 3, 0.773 V
     - 154.637 MHz, 2, 1.030 V
     - 155.040 MHz, 5, 0.853 V
     - 155.040 MHz, 1, 0.736 V
     - 154.234 MHz, 6, 0.958 V
   * - -3 dB bandwidth (MHz)
     - 2.966 to 3.355
     - 2.893 to 3.640
     - 2.873 to 3.472
     - 2.033 to 3.901
     - 2.281 to 3.187
   * - Most peaking (dB)
     - 0.824
     - 0.657
     - 0.850
     - 0.891
     - 0.626
   * - Least bandwidth and most peaking with the frequency taken from the
       tuning node (MHz, dB)
     - 3.1461, 0.4032
     - 3.1032, 0.3467
     - 2.9676, 0.5025
     - 2.2675, 0.4351
     - 2.1913, 0.5631
   * - Reference, band and Vctrl of the least bandwidth
     - 153.024 MHz, 3, 0.514 V
     - 152.016 MHz, 2, 0.671 V
     - 150.605 MHz, 7, 1.174 V
     - 153.024 MHz, 1, 0.462 V
     - 152.621 MHz, 7, 1.193 V
   * - Kvco there (MHz/V)
     - 215.4
     - 212.4
     - 170.9
     - 151.4
     - 160.1
   * - Reference, band and Vctrl of the most peaking
     - 153.024 MHz, 3, 0.514 V
     - 154.839 MHz, 1, 0.473 V
     - 154.032 MHz, 5, 0.703 V
     - 153.427 and 153.629 MHz, 1, 0.533 and 0.565 V
     - 152.218 MHz, 6, 0.641 V
   * - Lock points outside the corner window, of 32
     - 1
     - 0
     - 9
     - 13
     - 0
   * - Rise in Icp R for 2.2 MHz everywhere (%)
     - 0
     - 0
     - 0
     - 9.53
     - 0

Every lock point outside the corner window is there for its peaking, and
ss_cold 153.024 MHz for its bandwidth as well, 2.033 MHz against 2.2 MHz.
That lock point lies on band 1 at 0.462 V, where Kvco has fallen to
151.4 MHz/V, and a rise of 9.53% in Icp R would lift it to 2.2 MHz but take
the corner's worst peaking to 0.95 dB. The margins are thin at both ends of
ss_cold, with 2.033 MHz at that point and 3.901 MHz at 156.048 MHz (band 1,
0.8515 V), where the gain is interpolated close to the 0.990 measured at
vdd/2. At ss_cold Kvco spans 151 to 282 MHz/V over the lock points, against
171 to 252 MHz/V at the tied corners, and 13 of the 32 lock points peak by
more than 0.7 dB. Two of them share the most peaking, 0.891 dB as the bench
prints it.

Bandwidth follows Kvco, which falls towards both ends of the Vctrl window. The
band search therefore keeps a trial bit down to one count under the 128
target, which is about a third of a band step slow, so that the lock points
are centred on the preset rather than up to a band step below it (failure
note "Band search biased the lock towards the bottom of the window").

.. figure:: vco_tuning_tt.png

   Tuning curves of the VCO's eight bands at tt, from the CI run of 6764dcf
   (VCO schematic).

5.1 FM transfer
---------------

Each VCO varactor slice has its gate biased through 48 kohm from a tap of the
bias ladder (0.8, 1.25 and 1.6 V at 1.8 V) or from vdd, and coupled to the
tank through MIM. When the tuning node moves, each gate first follows it
through the coupling and then relaxes to its tap, and the ladder taps relax
more slowly still. The frequency follows the voltage across each slice
(tuning node less gate), weighted by that slice's share of the VCO's gain.
The gain from Vctrl therefore falls between about 100 kHz and 10 MHz and lags
near the loop's crossover.

The model bench measures both parts at each corner. The AC run of the Vctrl
port gives the voltage across each slice at every measured lock place. Each
slice's share of the gain comes from tank runs at the third and seventh of
the nine points of the central band's tuning grid, with 0.4 uA pushed into
both gates of one ladder slice at a time. The slice biased from vdd takes the
rest of the table's slope. The shares are linear in Vctrl between the two
points and held beyond them. The gains are given below (model bench, VCO
schematic with the extracted DILFD as its load).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Lower point, Vctrl (V)
     - 0.575
     - 0.553
     - 0.598
     - 0.553
     - 0.553
   * - Slice on the 0.8 V tap (MHz/V)
     - 158.3
     - 130.8
     - 125.5
     - 139.1
     - 98.9
   * - Slice on the 1.25 V tap (MHz/V)
     - 16.4
     - 42.7
     - 14.5
     - 18.6
     - 47.8
   * - Slice on the 1.6 V tap (MHz/V)
     - 11.5
     - 17.2
     - 8.9
     - 12.6
     - 19.4
   * - Slice at vdd (MHz/V)
     - 24.9
     - 31.2
     - 12.8
     - 25.1
     - 23.9
   * - Upper point, Vctrl (V)
     - 1.225
     - 1.158
     - 1.293
     - 1.158
     - 1.158
   * - Slice on the 0.8 V tap (MHz/V)
     - -21.4
     - -85.8
     - 15.8
     - 36.0
     - -74.9
   * - Slice on the 1.25 V tap (MHz/V)
     - 60.8
     - 29.8
     - 73.7
     - 98.6
     - 24.8
   * - Slice on the 1.6 V tap (MHz/V)
     - 91.0
     - 105.3
     - 61.2
     - 43.0
     - 74.9
   * - Slice at vdd (MHz/V)
     - 93.6
     - 193.2
     - 38.3
     - 52.3
     - 152.4

The linear loop takes the measured transfer at each lock point. The model's
VCO takes a fit at the central band and vdd/2, a constant d and first-order
lags with residues r and time constants tau, d + sum r / (1 + s tau) with a
gain of 1 at DC, applied to its tuning node. The fits are given below with
the measured transfer at 1.6 MHz at the lock point of least bandwidth (model
bench, signoff sim runs of 46d99a0).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Constant d
     - 0.788
     - 0.803
     - 0.771
     - 0.805
     - 0.770
   * - First lag, tau (ns) and r
     - 36.1, 0.100
     - 76.8, 0.197
     - 16.0, 0.040
     - 6.3, 0.018
     - 54.1, 0.230
   * - Second lag, tau (ns) and r
     - 125.2, 0.112
     -
     - 87.1, 0.189
     - 119.0, 0.177
     -
   * - Worst error of the fit (%)
     - 0.60
     - 0.76
     - 0.82
     - 0.30
     - 0.85
   * - Measured transfer at 1.6 MHz, least-bandwidth lock point
     - 0.868 at -9.6 deg
     - 0.914 at -6.6 deg
     - 0.936 at -6.6 deg
     - 0.822 at -11.2 deg
     - 0.978 at -4.9 deg
   * - Worst error of the model's transfer there, to 30 MHz (%)
     - 11.7
     - 2.3
     - 3.2
     - 16.2
     - 6.0

The transfer costs little bandwidth but much phase margin, and it costs most
at the lowest lock Vctrl, where the slice on the 0.8 V tap carries most of the
gain. At ss_cold the lock point of least bandwidth lies on band 1 at 0.462 V,
and at tt on band 3 at 0.514 V. Both are off the central band where the fit is
made and below its lower point, and the model's transfer there is 16% and 12%
off the measured one, against 2 to 6% at the other corners. The rows take the
measured transfer, and the model's lock runs take the fit. The vdd slice has
38 fingers behind a larger coupling than the ladder slices, which lets it
follow Vctrl more closely near crossover, and C1 is 110 pF, which adds damping
without moving the crossover (failure notes "Vctrl load wider than 2:1 over
the corners" and "Loop peaking over 1 dB at ff with the VCO's FM transfer"). A
fix of the lag itself needs the slices' relaxation well above crossover, for
example with lower gate bias resistance or stiffer ladder taps.

6. Lock from reset
==================

Lock time is measured in the model with the logic RTL, from reset release to
the later of the lock flag and the phase error staying within 50 ps, over 32
reference frequencies at each corner. The sequence at the 75 MHz logic clock
of the lowest reference is given below.

.. list-table::
   :header-rows: 1
   :widths: 50 20 30

   * - Step
     - Cycles
     - Time at 75 MHz (us)
   * - Bias and oscillator start
     - 32
     - 0.43
   * - Band search, 3 x (16 + 64)
     - 240
     - 3.20
   * - Acquisition with the pump on
     - 118
     - 1.57
   * - Vctrl check with the pump off
     - 7
     - 0.09
   * - Lock detection, 128 cycles within one count
     - 128
     - 1.71
   * - State changes and synchronisers
     - 4
     - 0.05
   * - Lock flag, no band step
     - 529
     - 7.05
   * - Each band step in the check
     - 125
     - 1.67


The results are given below (model bench, signoff sim runs of 46d99a0). The
count of runs in which the phase error settles after the flag is taken from
the runs' traces with the bench's own rule.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Worst lock time (us)
     - 7.443
     - 9.374
     - 7.050
     - 11.446
     - 7.050
   * - Reference of the worst (MHz)
     - 153.629
     - 151.008
     - 150.000
     - 152.419
     - 150.000
   * - Lock flag in that run (us)
     - 6.883
     - 7.003
     - 7.050
     - 8.578
     - 7.050
   * - Runs whose phase settles after the flag, of 32
     - 5
     - 22
     - 0
     - 11
     - 1
   * - Runs with a band step in the Vctrl check, of 32
     - 0
     - 0
     - 0
     - 1
     - 0

Without a band step the lock flag comes at 6.77 to 7.05 us at every corner,
as the sequence gives. At ss_cold and 152.419 MHz the search ended on band 1,
the Vctrl check stepped to band 2, and the flag came at 8.58 us, one band step
later. Where the phase error settles after the flag, the acquisition's slow
tail sets the lock time. Its time constant follows R C1 (section 5), which is
longest at ss (1.87 us) and ss_cold (1.71 us).

.. figure:: model_lock_tt.png

   Lock from reset of the model with the logic RTL at tt and 150 MHz, from the
   model bench in the CI run of af763e8 (model fitted to the schematics with
   the extracted DILFD). The search tries bands 4, 6 and 5, the loop locks on
   band 5 at 1.162 V, lock is flagged at 7.05 us, and the phase error stays
   within 50 ps from 7.33 us. Top: Vctrl and the VCO's tuning node. Middle:
   band and lock. Bottom: fb against ref, clipped at +-2 ns, with lines at
   +-50 ps.

7. Jitter
=========

The integrated jitter from 10 kHz to 20 MHz is estimated by the model bench's
noise budget at ss and ss_cold, where the jitter rows hold. The budget is a
part of the model bench, because the locked jitter rows read that bench's
figure. It runs after the bench's fits and lock points, at the lock point of
the reference nearest 153.125 MHz, on the VCO's schematic with the DILFD's
extracted varactor network. Every figure in the table below is an estimate
(model bench, signoff sim runs of 46d99a0).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Lock point, reference, band, Vctrl
     -
     - 153.024 MHz, 2, 0.8175 V
     -
     - 153.024 MHz, 1, 0.4620 V
     -
   * - Integrated jitter, estimate (ps)
     -
     - 0.415
     -
     - 1.207
     -
   * - Free-running VCO phase noise at 1 MHz, estimate (dBc/Hz)
     -
     - -100.0
     -
     - -92.8
     -
   * - The same without the bias references (dBc/Hz)
     -
     - -105.6
     -
     - -97.4
     -
   * - Share of the bias references, VCO tail and pump reference (%)
     -
     - 50.3
     -
     - 63.2
     -
   * - Share of the charge pump (%)
     -
     - 22.4
     -
     - 1.7
     -
   * - Share of the VCO tank and its tuning feed (%)
     -
     - 21.3
     -
     - 34.8
     -
   * - Share of the loop filter resistor (%)
     -
     - 6.0
     -
     - 0.24
     -
   * - Share of the DILFD varactor network (%)
     -
     - 0.13
     -
     - 0.005
     -
   * - Bias references alone, estimate (ps)
     -
     - 0.294
     -
     - 0.960
     -
   * - Charge pump alone, estimate (ps)
     -
     - 0.196
     -
     - 0.158
     -
   * - VCO alone, estimate (ps)
     -
     - 0.191
     -
     - 0.712
     -
   * - Filter resistor alone, estimate (ps)
     -
     - 0.101
     -
     - 0.059
     -
   * - DILFD network alone, estimate (ps)
     -
     - 0.015
     -
     - 0.008
     -
   * - Tail-node pushing from the ISF (GHz/A)
     -
     - -5.42
     -
     - -14.72
     -

At ss_cold the budget's lock point is the one of least bandwidth (2.033 MHz,
section 5), the VCO's swing is smaller, and the tail node's pushing is 2.7
times that at ss. The bias references' flicker, upconverted through the tail,
then carries 63% of the variance, and the estimate is 0.007 ps over the
1.2 ps stretch limit (section 11).

ngspice has no periodic noise analysis and its devices are silent in
transient, so the budget combines simulated sensitivities with device noise.
The VCO's impulse sensitivity function comes from 24 charge kicks of 10 fC in
one transient, placed in turn on the tank and on the tail node at the
crossings of a kick-free run of the same deck, and each node's ISF is fitted
with five harmonics. .noise of the tank held at 32 operating points over one
cycle gives each device's noise current there, and the ISF turns it into
phase noise, with the tail source and the bias that feeds it taken through the
tail node's ISF. .noise of the Vctrl network gives the noise of the feed
resistors, varactor bias networks and filter resistor at each tuning node,
which reaches the varactors through the FM transfer of section 5.1 and which
Kvco turns into phase. .noise of the pump with both sides on and with one side
on, gated by the PFD's reset pulse and the resting phase offset, gives the
pump's output current noise. Each source is shaped by the loop's transfer with
the measured network at the lock point, and the sum is integrated from 10 kHz
to 20 MHz. The reference receiver, the PFD, the reference's divide-by-2 and
the divider chain are not in the budget (section 11).

.. figure:: phase_noise_ss.png

   Output phase noise by source at ss, an estimate from schematic .noise and
   the ISF (model bench in the CI run of af763e8). The shaded band is the
   integration range.

.. figure:: phase_noise_ss_cold.png

   Output phase noise by source at ss_cold, an estimate from schematic .noise
   and the ISF (model bench in the CI run of af763e8). The shaded band is the
   integration range.

8. Reference spur
=================

The spur bench runs the reference receiver, PFD, pump, filter, bias, preset
and both varactor networks on transistors. The tanks are present with their
tails off and their coils' inductance shorted, so only their varactor
networks load Vctrl, and a phase integrator fitted to VCO runs on the lock
band drives a second reference receiver that makes fb. Vctrl is
first held at the lock point for nine cycles, while the pump's dump follower
slews back from the detector's DC state, and then fb is held at -4, +4 and
+12 ps for one cycle each. The charge the pump gives at each places the
resting phase.
The loop is then released there, settles for 12 cycles, and runs 12 more, over
which the ripple V1 at the reference frequency on the VCO's tuning node is
fitted. The spur is 20 log(Kvco V1 / (2 fref)). The results at 153.125 MHz are
given below (spur bench, signoff sim runs of 46d99a0, schematics with the
extracted DILFD and the fitted VCO integrator).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Band, lock Vctrl (V)
     - 4, 1.089
     - 2, 0.828
     - 6, 1.070
     - 2, 1.050
     - 6, 0.800
   * - Kvco there (MHz/V)
     - 203.9
     - 220.5
     - 186.5
     - 227.5
     - 198.3
   * - Resting phase from the held probes, fb after ref (ps)
     - 2.18
     - 3.41
     - 6.93
     - 0.17
     - 3.97
   * - Resting phase of the free loop, fb after ref (ps)
     - 0.02
     - 3.30
     - 5.89
     - -0.70
     - 3.61
   * - Ripple at fref on Vctrl (uV)
     - 83.8
     - 19.5
     - 29.6
     - 398.5
     - 460.8
   * - Ripple at fref on the tuning node, V1 (uV)
     - 42.3
     - 8.4
     - 18.5
     - 174.7
     - 242.7
   * - Reference spur (dBc)
     - -91.01
     - -104.40
     - -98.96
     - -77.73
     - -76.07

The free loop rests within 5.9 ps of zero phase offset at every corner, and
the tuning feed passes about half of the ripple on Vctrl at the reference
frequency to the tuning node. At ss_cold and ff_hot the ripple is about five
to 24 times that at the tied corners, and the spur is about 13 to 28 dB
higher, still 34.1 dB inside the -42 dBc row. This run does not show the
cause.

9. Model and the loop bench
===========================

The model contains one module a block (model/), each written as its
equations, and runs with the logic RTL in Icarus. The pump is a current into
the filter and the fitted Vctrl network, which model_lpf solves as state
equations between PFD edges. The VCO is a phase integrator over a table of
band and tuning-node voltage. The DILFD divides by two only while the VCO
stays within its fitted locking range around twice its own free-running
frequency, and asserts otherwise, which fails the bench. The dividers carry
their measured delays, the comparators their trip points and signs, and the
duty path its DAC steps and comparator offset. In the model bench every
parameter comes from block runs that the bench makes at its corner through
the sign-off's header and netlist. The loop bench fits only the lock band and
what enters the step response, and keeps the architecture's values for the
comparators, the duty path and the bias start.


The loop bench closes the loop on transistors in two runs, because a settling
run with every block on transistors would take 80 to 92 CPU minutes a corner
by the bench's own estimate in the CI run of 6764dcf, from the ten-cycle run's
rate. It first picks the band with a three-step search of VCO runs at the
preset Vctrl, measures that band along Vctrl and the Vctrl network at the lock
point, and times both reference receivers on their second cycle. It measures
the PFD and pump gain at the lock Vctrl with fb's phase moving, as the model
bench does (section 5). The model, with its band forced to the same band
through the registers, is then locked and given a 200 ps reference phase step.
The settling run and the ten-cycle runs both start from the model's rest and
run side by side.

- The settling run keeps the reference receiver, PFD, pump, filter, preset,
  bias and both varactor networks on transistors. The tanks are present with
  their tails off and their coils' inductance shorted. The VCO and the
  divider chain are a phase integrator, fitted at that corner and driven from
  the VCO's tuning node, and its fb is squared by a second reference
  receiver. C1 and Vctrl start at the model's resting Vctrl less the charge
  that the pull-in will add to C1 (start_offset_mv), with fb about 540 ps
  late, so that the filter's slow pole is left unexcited. The run goes in
  ngspice's pipe mode. From the 40th reference cycle the bench stops it every
  five cycles and reads the phase error, and once three successive windows of
  ten cycles each drift by less than 0.05 ps a cycle, it moves the reference
  to a copy 200 ps later and resumes, so the step is taken in the same run.
  rest_drift_ps_per_cycle is the drift of the last window, and the settled
  phase error is taken over the ten cycles before the step. The run is solved
  with steps of at most 50 ps, a truncation tolerance of 1 and KLU.
- The ten-cycle runs place every block of txclk_top on transistors at the
  model's resting Vctrl, with fb 100 ps later than the model's resting phase
  for five cycles and 100 ps earlier for five. They count VCO cycles per
  reference cycle and take the sign of the correction from the difference
  between the halves. The charge of each half is read on C1 and on the
  varactor networks, through the fitted Vctrl network, and is printed per
  cycle and per picosecond of offset beside the pump's DC gain up and down.
  The supply power is the mean over the last four cycles.

model_error_pct is the largest difference between the settling run's and the
model's phase-error responses over the 450 ns after the step, each less its
mean over the 10 cycles before the step, as a percentage of the step.
model_error_rms_pct is the RMS of the same difference. The figures are given
below (loop bench, signoff sim runs of 46d99a0, schematics with the extracted
DILFD, with the fitted integrator in the settling run and the model beside
it). The bench runs at tt, ss and ff.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - Lock band, reference (MHz)
     - 4, 152.966
     - 2, 153.040
     - 6, 152.976
     -
     -
   * - Lock Vctrl from the fits (V), Kvco there (MHz/V)
     - 1.0852, 202.2
     - 0.8325, 234.1
     - 1.0711, 188.0
     -
     -
   * - Preset Vctrl (V)
     - 0.8996
     - 0.8558
     - 0.9433
     -
     -
   * - start_offset_mv, start Vctrl (V)
     - -9.852, 1.0753
     - -6.244, 0.8271
     - -14.597, 1.0551
     -
     -
   * - Phase error at the start (ps)
     - 540.9
     - 540.7
     - 541.3
     -
     -
   * - Cycles and time to rest (us)
     - 90, 0.595
     - 100, 0.660
     - 100, 0.660
     -
     -
   * - rest_drift_ps_per_cycle, settling run and model
     - 0.0036, 0.0001
     - 0.0180, 0.0022
     - 0.0021, 0.0006
     -
     -
   * - Resting phase, fb after ref, settling run and model (ps)
     - 0.01, 2.14
     - 1.59, -0.41
     - 7.60, 3.08
     -
     -
   * - Vctrl and C1 at rest, settling run (V)
     - 1.0849, 1.0852
     - 0.8334, 0.8332
     - 1.0695, 1.0698
     -
     -
   * - Vctrl at rest, model (V)
     - 1.0852
     - 0.8333
     - 1.0697
     -
     -
   * - Settled phase error, settling run and model (ps)
     - 0.049, 0.002
     - 0.168, 0.019
     - 0.027, 0.011
     -
     -
   * - Step overshoot, settling run and model (ps)
     - 10.00, 11.93
     - 15.77, 13.98
     - 12.10, 13.55
     -
     -
   * - model_error_pct, peak and rms
     - 5.22, 2.49
     - 4.54, 2.19
     - 7.47, 3.47
     -
     -
   * - Gain at the lock Vctrl over the DC current, fb's phase moving, and
       resting phase (ps)
     - 0.946, 5.76
     - 0.911, 11.21
     - 0.975, 10.00
     -
     -
   * - Mean offset of the ten-cycle halves, late and early (ps)
     - 96.97, -100.36
     - 95.73, -98.42
     - 96.29, -105.25
     -
     -
   * - C1 change in each half (mV)
     - 0.4723, -0.1799
     - 0.3171, -0.0723
     - 0.6079, -0.3998
     -
     -
   * - Correction charge, late and early (fC/ps)
     - 0.1792, 0.1986
     - 0.1341, 0.1590
     - 0.2095, 0.2466
     -
     -
   * - Pump gain, up and down (fC/ps)
     - 0.2107, 0.2136
     - 0.1678, 0.1670
     - 0.2650, 0.2720
     -
     -
   * - VCO cycles per reference cycle
     - 32.0000
     - 32.0000
     - 32.0000
     -
     -
   * - Sign of the correction
     - +1
     - +1
     - +1
     -
     -
   * - Supply power, logic excluded (mW)
     - 25.268
     - 23.066
     - 28.036
     -
     -
   * - CPU: fits, model (s)
     - 58.1, 1.2
     - 56.7, 1.0
     - 62.1, 1.1
     -
     -
   * - CPU: settling run, ten-cycle runs (s)
     - 87.2, 85.9
     - 87.1, 84.1
     - 97.3, 94.7
     -
     -
   * - CPU: bench in all (s)
     - 233.4
     - 230.1
     - 256.2
     -
     -

Every settling run came to rest within 100 cycles, and its resting phase lies
within 1.8 ps of the spur bench's free loop at the same corner (section 8).
The model's pump takes the gain measured with fb's phase moving at the lock
Vctrl, 0.91 to 0.97 times the DC current, and model_error_pct is 4.54 to
7.47%. The correction charge of the ten-cycle halves, at about 100 ps of
offset, lies 5 to 21% below the DC gain of the side that corrects. The
settling run and the ten-cycle runs overlap in time, and the bench's CPU
counts both.

.. figure:: lock_transient_tt.png

   Settling run of the loop bench at tt and its 200 ps reference phase step,
   from the CI run of af763e8 (reference path, pump, filter and both varactor
   networks on the schematics with the extracted DILFD, fitted phase
   integrator for the VCO and dividers). Top: Vctrl. Bottom: fb against ref,
   with a grey line at the step.

10. Logic bench
===============

The logic bench runs the RTL inside the model in Icarus around the cases in
tests/cases/logic/, each a parameter set with its expected outcome. It also
runs a reset test of the RTL alone in Icarus, which fails on any unknown
output in three reset styles, Verilator lint with every warning on, and Yosys
synthesis. The cases use the model's nominal parameter set (the
architecture's figures, with a linear VCO at 200 MHz/V), not a corner fit.
The bench gave 0 failures in 22 cases, 0 unknown outputs, 0 lint warnings,
0 latches and 0 synthesis problems. The cases are listed below with their
results (logic bench, RTL and model).

.. list-table::
   :header-rows: 1
   :widths: 24 52 24

   * - Case
     - Purpose
     - Result
   * - nominal
     - Middle reference on the nominal model: search, lock by 15 us, duty trim
     - Pass, band 4, lock at 6.90 us, DAC 32
   * - ref_low_slow_vco
     - Lowest reference, oscillator tables 4% slow
     - Pass, band 3, lock at 7.04 us
   * - ref_high_fast_vco
     - Highest reference, oscillator tables 4% fast
     - Pass, band 5, lock at 6.76 us
   * - vco_slow_end
     - Target on band 7 at 0.6 V
     - Pass, band 7, lock at 7.51 us
   * - vco_fast_end
     - Target on band 0 at vdd - 0.6 V
     - Pass, band 0, lock at 6.32 us
   * - bottom_band_inside
     - Target 0.6% inside the bottom band must still lock
     - Pass, band 7, lock at 7.46 us
   * - bottom_band_beyond
     - Target 1.5 band steps below the bottom band must set cal_fail
     - Pass, cal_fail at cycle 401
   * - miss_window_fast
     - Every band 12% fast, so calibration cannot succeed
     - Pass, band 7, cal_fail at cycle 401
   * - miss_window_slow
     - Every band 12% slow, so calibration cannot succeed
     - Pass, band 0, cal_fail at cycle 401
   * - window_edge_high
     - Lock 50 mV inside the high window edge keeps the band
     - Pass, band 0, Vctrl 1.300 V
   * - window_edge_low
     - Lock 50 mV inside the low window edge keeps the band
     - Pass, band 4, Vctrl 0.500 V
   * - window_step_down
     - Vctrl left above the window, the check steps the band down
     - Pass, band 2 after 1 step, lock at 8.18 us
   * - window_step_up
     - Vctrl left below the window, the check steps the band up
     - Pass, band 5 after 1 step, lock at 8.81 us
   * - vctrl_clipped
     - Loop held 0.25% short of the target must flag loss of lock
     - Pass, cal_fail, loss of lock at 12.81 us
   * - ref_step_loss
     - 8% reference step after lock raises loss of lock
     - Pass, loss of lock at 9.33 us
   * - relock
     - Same step with relock set, the search runs again and locks
     - Pass, loss at 9.33 us, locks again on band 0
   * - manual_band
     - Band 5 forced through BAND and CTRL, no search
     - Pass, band 5, lock at 2.17 us
   * - fb2_low_from_reset
     - fb2 held low at the logic from reset
     - Pass, cal_fail at cycle 651
   * - fb2_stop_mid_window
     - fb2 stopped in the second search window
     - Pass, cal_fail at cycle 657
   * - vco_dead
     - No oscillation, so neither fb nor fb2 has an edge
     - Pass, cal_fail at cycle 401
   * - duty_offset_plus
     - Duty comparator offset of +20 mV
     - Pass, first pass 10, DAC 32
   * - duty_offset_minus
     - Duty comparator offset of -20 mV
     - Pass, first pass 53, DAC 32

11. Items not met or not built
==============================

The project's pending list (signoff/pending) holds the rows that are not met
yet and the parts that are not built yet, and CI prints it. Every item of the
list, and the one that the CI run of 6764dcf took off it, is given below with
its figure. A figure that the CI run of 6764dcf did not print names its
source.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - State
   * - own_kvco_mid
     - Missed at ff_hot. The VCO's gain in the middle of the Vctrl window is
       240.5 MHz/V against 170 to 230 MHz/V (vco_tune, schematic). The cause
       is not analysed and no design attempt is made, because the regulated
       VCO and the loop's window are changed for this margin.
   * - signoff_wall
     - Met, so the item is not on the list. The sign-off of both
       configurations took 82.5 CPU minutes against 200 and 14.6 minutes of
       wall time against 40 on 8 cores in the CI run of af763e8 (section 12).
   * - vreg
     - The low-dropout regulator for the VCO (vdd_vco), its bench and its
       rows on rejection, dropout margin and start-up are not built.
   * - ripple
     - The supply-ripple bench (output jitter for 10 mV peak to peak on vdd,
       100 kHz to 100 MHz, at most 3 ps) is not built. The VCO's pushing is
       -246 MHz/V on vdd at tt (design review, DR-22).
   * - dilfd_input_margin
     - The DILFD's input-power margin (VCO swing at the injection gate over
       the least swing that still divides 4.7 and 5.1 GHz, at least 6 dB) is
       not built.
   * - stress
     - The largest voltage across two terminals of a 1.8 V device in the VCO
       and DILFD with Vctrl from 0 V to vdd (at most 1.95 V) is not printed.
       The VCO's vdd varactor slice reaches 1.96 V at ff, band 0 and Vctrl
       0.35 V (design review, DR-28).
   * - vco_tail
     - The VCO's current is not held over process, supply and temperature.
       vco_tune prints 5.01, 3.84, 6.57, 4.06 and 4.94 mA at tt, ss, ff,
       ss_cold and ff_hot (band 3, middle of the window, schematic). Its tail
       filter pole is at 3.3 MHz (48 kohm and 1 pF in the schematic), not
       below 10 kHz. The VCO's estimated phase noise at 1 MHz is
       -100.0 dBc/Hz at ss and -92.8 dBc/Hz at ss_cold (section 7), not yet
       held to -105 dBc/Hz.
   * - window_sweep
     - Bandwidth and peaking over every Vctrl that the window check accepts
       in every lock band are not swept. The rows are judged at the lock
       points of 32 reference frequencies, of which 1, 0, 9, 13 and 0 lie
       outside the loop budget's corner window at tt, ss, ff, ss_cold and
       ff_hot. The PFD and pump gain is measured at three points a corner
       and interpolated in Vctrl between them, while the measured points
       span 0.64 to 0.99 of the DC current (section 5, model bench, signoff
       sim runs of 46d99a0).
   * - jitter_stretch
     - Missed at ss_cold, at 1.207 ps against the stretch row's 1.2 ps
       (model bench, signoff sim run of 46d99a0, estimate, section 7). The
       budget's point is the lock point of least bandwidth (153.024 MHz,
       band 1, 2.033 MHz), where the bias references and the VCO give 98%
       of the variance. The bandwidth there cannot rise by much without
       taking the highest bandwidth at ss_cold, 3.901 MHz, over 4 MHz. The
       stretch row gates nothing in the sign-off.
   * - drift_after_calibration
     - The model case that locks with the VCO's tables at one temperature
       end and runs on with the other end's is not built.
   * - window_recheck
     - The second window check on settled Vctrl once lock is first declared
       is not built in the logic.
   * - reference_loss
     - The fb2-clocked watch that clears lock and pump_en when the reference
       stops is not built in the logic.
   * - noise_reference_path
     - The noise budget leaves out the reference receiver, the PFD, the
       reference's divide-by-2 and the divider chain (section 7).
   * - loop_ss_cold
     - The transistor loop bench runs at tt, ss and ff, so model_agreement
       is not shown at ss_cold. The bench took 230 to 259 CPU s a corner in
       the CI run of af763e8, whose whole sign-off took 82.5 CPU minutes, so
       the budget now has room for it, but its corners have not been widened
       yet.

12. Benches
===========

Most block benches are ngspice decks. The model, loop and spur benches are
Python commands that write and run their own decks through the sign-off's
header and netlist, dilfd_track and dilfd_lock are commands that run one deck
of several circuits in turn (benches/deckrun.py), and the logic and flow
benches are commands with no corner. The benches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 60 24

   * - Bench
     - Runs
     - Corners
   * - vco_tune
     - VCO over 8 bands, Vctrl at both compliance ends and mid window
     - five
   * - dilfd_track
     - VCO driving the DILFD with tracking, and a sine-driven locking search
       at 4.7 and 5.1 GHz
     - five
   * - dilfd_free
     - Free-running DILFD against half the VCO, bands 0, 4 and 7 across the
       window
     - five
   * - dilfd_lock
     - DILFD alone, sine-driven at the VCO's measured swing, locking range at
       bands 7 and 0 (DILFD configuration)
     - tt, ss, ff
   * - vctrl_ac
     - Load and tuning-node transfer of the Vctrl port of both tanks,
       100 kHz to 100 MHz at three Vctrl points
     - five
   * - cml_div2
     - CML divider from sines and from the VCO and DILFD
     - five
   * - dividers
     - TSPC, divide-by-4, divide-by-2 and refbuf
     - five
   * - pfd
     - PFD at +-200 ps and zero offset
     - five
   * - cp
     - Pump currents at every trim code, compliance, pulse charge, off
       current with pump_en low
     - five
   * - bias
     - Bias start-up and preset
     - five
   * - comp_trip
     - Trip points of both comparators at their thresholds, chop
     - five
   * - outbuf
     - Output buffer amplitude and duty trim range
     - five
   * - duty
     - VCO swing and tank, buffer, detector and comparator closed through
       the SAR RTL in d_cosim, duty at code 32 and after trim
     - five, and 10 mismatch samples at tt
   * - model
     - Block runs and fits, the Vctrl network on three sources (varactor
       networks, preset and comparators, idle pump), the PFD and pump gain
       with fb's phase moving at vdd/2 and at the lock points of least and
       highest Kvco, the model over 32 references, noise budget at ss and
       ss_cold
     - five
   * - spur
     - Fits on the lock band, held run with three probes, lock run of the
       reference path with both varactor networks
     - five
   * - loop
     - Fits on the lock band, the PFD and pump gain with fb's phase moving at
       the lock Vctrl, model step, settling run with its phase step,
       ten-cycle transistor runs
     - tt, ss, ff
   * - logic
     - 22 cases around the model, reset test, lint, synthesis
     - none
   * - flow
     - The logic through OpenROAD-flow-scripts on sky130hd with two threads,
       timing, checks and power of the routed layout
     - none

The whole sign-off of both configurations, the four faults included, took
82.5 CPU minutes and 14.6 minutes of wall time on 8 cores in the CI run of
af763e8, against limits of 200 CPU minutes and 40 minutes and the plan's aim
of 30 minutes (architecture, section 10). The machine ran nothing else during
the run. The transmit clock's rows took 461 s of wall time and its fault check
414 s. The DILFD's configuration starts when the transmit clock's run reaches
its fault check, and its checks took 9 s (DRC), 3 s (LVS), 3 s (extraction),
48 s (its row) and 5 s (its fault). The CI run of 6764dcf took 179.9 CPU
minutes with one light job beside it, and most of the difference is the
machine's load and not the design: dilfd_track, whose circuit has not changed
since, took 68 to 74 CPU s a corner here against 172 to 181 s there.

The command benches print their own CPU time, and their figures in this run
are given below in seconds. The deck benches (vco_tune, dilfd_free, vctrl_ac,
cml_div2, dividers, pfd, cp, bias, comp_trip, outbuf and duty) print no CPU
figure in the sign-off, so the sheet gives none for them.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Bench and figure
     - tt
     - ss
     - ff
     - ss_cold
     - ff_hot
   * - model, cpu_total_s
     - 186.8
     - 253.8
     - 210.5
     - 308.4
     - 179.1
   * - of which fits with the pump-gain run at vdd/2, model runs, pump-gain
       runs at the least- and highest-Kvco points with their networks, lock
       networks
     - 94.5, 12.6, 75.1, 4.6
     - 92.4, 13.7, 73.1, 3.7
     - 106.9, 13.5, 83.7, 6.4
     - 97.7, 15.1, 112.1, 5.4
     - 90.3, 14.8, 68.6, 5.4
   * - of which pump-gain runs at the three points
     - 108.3
     - 105.5
     - 119.2
     - 148.5
     - 100.7
   * - of which noise budget
     -
     - 70.9
     -
     - 78.1
     -
   * - model under the filter fault, cpu_total_s
     - 191.1
     - 260.0
     - 228.9
     - 326.6
     - 190.7
   * - loop, cpu_total_s
     - 233.9
     - 229.9
     - 259.2
     -
     -
   * - spur, fits and lock run
     - 12.2, 37.5
     - 12.2, 39.4
     - 16.1, 45.4
     - 12.5, 43.9
     - 13.3, 35.8
   * - dilfd_track, ngspice
     - 72.2
     - 72.9
     - 74.1
     - 70.3
     - 68.4
   * - dilfd_lock, ngspice (DILFD configuration)
     - 39.2
     - 37.8
     - 40.4
     -
     -
   * - logic, no corner
     - 17.8
     -
     -
     -
     -
   * - flow, no corner
     - 106.8
     -
     -
     -
     -

The loop bench's parts are given in section 9. The logic and flow benches
run at no corner, and the sign-off lists them under tt.

The sign-off's fault checks apply four patches, each to a copy of the
project, three in the transmit clock's configuration and one in the DILFD's.
The two that change the DILFD draw and extract its layout again in the copy.
A fault reruns its row at every corner where the row holds. The table gives
each fault, the row or check it must fail, and the result in the CI run of
6764dcf.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Fault
     - Row or check
     - Result
   * - DILFD injection gate biased from the supply, in the schematic and the
       layout script
     - own_dilfd_tracking
     - Caught. At tt, ss, ff and ff_hot the free-running DILFD did not
       oscillate in any of the three cases, and dilfd_free printed no
       tracking error. At ss_cold it printed 0.47%, inside the row's 1.5%.
   * - Logic band-search decision inverted
     - logic_failures
     - Caught. 17 of 22 cases fail.
   * - Filter resistor at half its value
     - loop_bandwidth
     - Caught. The worst bandwidth is 1.623, 1.623, 1.565, 1.357 and
       1.509 MHz at tt, ss, ff, ss_cold and ff_hot, and the peaking 1.17,
       0.91, 1.52, 1.26 and 1.46 dB (model).
   * - Injection switch's gate wire left out of the layout script
     - lvs (DILFD configuration)
     - Caught. The layout has 38 nets against 37 in the schematic, and
       gate_inj and gate_dum are left unmatched.

13. Corner crossings
====================

The crossings of slow devices with cold and of fast devices with hot at
1.71 V are the sign-off's corners ss_cold and ff_hot, and every table of this
sheet gives them. Typical devices with the resistors and capacitors at either
end (tt_rc_high and tt_rc_low) are run outside CI, and their commands and
figures are given in fescue-txclk corner crossings.

14. Duty cycle after trim
=========================

The output buffer's offset DAC steers up to 1.1 mA between the two output
loads and moves the duty by 0.157 to 0.176% a code on average over its 64
codes (outbuf, schematic). The RC detector averages each output over 10 ns,
and the chopped comparator compares the two averages on each clk_logic edge.
After lock the SAR (txclk_duty_sar) searches the code once with the
comparator's inputs direct and once swapped with its decision inverted,
waiting 4 cycles for the detector before each decision, and loads the mean of
the two codes. The comparator's offset enters the two codes with opposite
signs, so the mean cancels it to within a code.

The duty bench runs the buffer, detector, comparator and bias block on
transistors, closed through the SAR's RTL and the logic's two-flop
synchroniser in Icarus (d_cosim). A differential 4.9 GHz sine drives the
buffer through half the VCO tank's parallel resistance a side, at the VCO's
amplitude and common mode at that corner. These come from runs in the same
deck of the VCO with its loads (band 4, Vctrl at vdd/2, the extracted DILFD
on its outputs) and of the loaded tank's impedance with the VCO's pair off,
and the sine is raised by the buffer input's measured loss. clk_logic runs at
78.125 MHz with 100 ps edges through 300 ohm, and the buffer drives 50 fF a
side. The trim runs at steps of up to 50 ps. The duty is then read at 4 ps
steps (50 a cycle) as the mean of 25 cycles at the buffer output, at code 32
and at the code that the SAR loaded, in a copy of the circuit without the SAR
whose code comes from the logic's levels. The copy holds the same mismatch
sample, which each run checks on two operating points. The offset is the
comparator's input offset as the search sees it, half the difference of the
two codes times the DAC step at the comparator's input, which each run
measures between its first two trial codes. at_dac_end is 1 when either
search ends at code 0 or 63.

Every run is listed below, at each corner and in the ten fixed-seed mismatch
samples of the duty_mismatch row at tt (duty bench, schematics with the
extracted DILFD as the VCO's load). The mismatch samples hold at tt only, so
this table gives the runs as rows.

.. list-table::
   :header-rows: 1
   :widths: 14 12 11 11 11 12 14 15

   * - Run
     - Offset (mV)
     - Direct code
     - Swapped code
     - Final code
     - at_dac_end
     - Duty at code 32 (%)
     - Duty after trim (%)
   * - tt
     - 0.00
     - 32
     - 32
     - 32
     - 0
     - 49.975
     - 49.978
   * - ss
     - 0.00
     - 32
     - 32
     - 32
     - 0
     - 49.984
     - 49.990
   * - ff
     - 1.97
     - 31
     - 32
     - 32
     - 0
     - 49.976
     - 49.977
   * - ss_cold
     - 1.44
     - 31
     - 32
     - 32
     - 0
     - 49.990
     - 49.995
   * - ff_hot
     - 0.00
     - 32
     - 32
     - 32
     - 0
     - 49.948
     - 49.949
   * - tt, seed 1
     - 0.00
     - 31
     - 31
     - 31
     - 0
     - 50.201
     - 49.871
   * - tt, seed 2
     - 2.03
     - 30
     - 31
     - 31
     - 0
     - 50.143
     - 49.697
   * - tt, seed 3
     - 0.00
     - 32
     - 32
     - 32
     - 0
     - 49.889
     - 49.891
   * - tt, seed 4
     - 0.00
     - 30
     - 30
     - 30
     - 0
     - 50.214
     - 49.877
   * - tt, seed 5
     - 2.00
     - 32
     - 33
     - 33
     - 0
     - 49.705
     - 49.933
   * - tt, seed 6
     - 4.20
     - 31
     - 33
     - 32
     - 0
     - 49.812
     - 49.814
   * - tt, seed 7
     - 2.07
     - 30
     - 31
     - 31
     - 0
     - 50.307
     - 50.060
   * - tt, seed 8
     - -7.14
     - 34
     - 30
     - 32
     - 0
     - 49.861
     - 49.863
   * - tt, seed 9
     - 3.74
     - 29
     - 31
     - 30
     - 0
     - 50.250
     - 49.894
   * - tt, seed 10
     - 3.92
     - 32
     - 34
     - 33
     - 0
     - 49.599
     - 49.816

No search ended at code 0 or 63. At the five corners without mismatch both
searches end at 31 or 32, every final code is 32, and the duty is within
0.06% of 50% before and after trim. In the ten mismatch samples the duty
spans 49.60 to 50.31% at code 32 and 49.70 to 50.06% after trim, within the
50 +-1% expected and the 48 to 52% of the specification. The offset that the
searches see spans -7.14 to +4.20 mV, and the mean code cancels it (seeds 8
and 9). An offset reads 0.00 where both searches ended on the same code, so
that it is below one code there.

Every paralleled device of the buffer's DAC and tail carries mult beside m,
because the kit's model of sky130_fd_pr__nfet_01v8 scales its mismatch by mult
and not by m (failure note "One mismatch draw for every unit of a DAC bit").

.. figure:: duty_trim.png

   Duty at code 32 and after trim (top) and the codes of both searches and
   the loaded mean (bottom), for each run of the duty bench in the CI run of
   6764dcf (schematics with the extracted DILFD).
