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
differential-injection-locking frequency divider (DILFD): a second NMOS
cross-coupled tank at half the VCO frequency, with an NMOS switch between its
outputs driven by the VCO. Its varactor takes the same Vctrl and its bank the
same band code, so its free-running frequency follows half the VCO frequency
over bands, Vctrl and corners. A CML divide-by-2, a converter to CMOS levels, a
TSPC divide-by-2 and a static divide-by-4 complete the feedback divider. A
tristate PFD drives a cascoded pump into a passive second-order filter.

Every figure in this sheet comes from a transistor-level schematic simulation
in ngspice on the kit's models, unless it says otherwise. No block is drawn
yet, so no figure comes from an extracted layout.

2. Blocks
=========

Each block is one hand-written SPICE subcircuit in spice/, and txclk_top.spice
connects them. The coils are pi models with a Q of 10, outside the blocks. The
table lists the blocks and their supply current at the typical corner, from
the block benches named in section 5.

.. list-table::
   :header-rows: 1
   :widths: 14 50 14 22

   * - Block
     - Function
     - Current
     - Bench
   * - bias
     - Beta multiplier with start-up, and the V/R leg for the pump
     - 0.37 mA
     - bias
   * - refbuf
     - Reference receiver with hysteresis
     - 0.01 mA
     - dividers
   * - div2
     - Static divide-by-2 with reset, for clk_logic and fb2
     - (in chain)
     - dividers
   * - pfd
     - Tristate PFD, reset pulse 107 to 185 ps over corners
     - not measured alone
     - pfd
   * - cp
     - Cascoded pump steered at the cascode drains, 200 uA, 2-bit trim
     - not measured alone
     - cp
   * - lpf
     - R, C1 and C2 on res_high_po and cap_mim_m3_1
     - 0
     - loop
   * - vpreset
     - Preset to vdd/2 and the window references
     - 0.02 mA
     - bias
   * - comp, comp_lo
     - Clocked comparators, NMOS and PMOS input
     - 0.008 mA each
     - comp_trip
   * - vco
     - NMOS cross-coupled LC VCO, 3-bit bank, PMOS varactor slices
     - 5.0 mA
     - vco_tune
   * - dilfd
     - Tracking DILFD, injection gate AC-coupled, tank near 0.95 V
     - 1.1 mA
     - dilfd_track
   * - cml_div2
     - CML master-slave divide-by-2, AC-coupled clock
     - 0.76 mA
     - cml_div2
   * - cml2cmos
     - CML to CMOS converter
     - 0.17 mA
     - cml_div2
   * - tspc_div2, div4
     - TSPC divide-by-2 and static divide-by-4
     - 0.07 mA with div2
     - dividers
   * - outbuf
     - CML buffer with a 6-bit differential offset DAC
     - 5.4 mA
     - outbuf
   * - duty_det
     - RC low-pass of each output, tau 10 ns
     - 0
     - outbuf

3. Results
==========

The table gives the specification's rows at the three sign-off corners: tt
(1.8 V, 27 C), ss (1.71 V, 125 C, passives high) and ff (1.89 V, -40 C,
passives low). Every figure comes from ``signoff run signoff/txclk.toml`` on
the schematic. The loop bench's figures come from two kinds of run, described
after the table.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 20

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Lowest output frequency
     - <= 4.8 GHz
     - 4.395
     - 4.201
     - 4.623
     - vco_tune
   * - Highest output frequency
     - >= 5.0 GHz
     - 5.405
     - 5.196
     - 5.588
     - vco_tune
   * - Worst band overlap, share of a step
     - >= 20 %
     - 75.0
     - 53.1
     - 76.5
     - vco_tune
   * - DILFD lowest divided input, tracking
     - <= 4.7 GHz
     - 4.429
     - 4.228
     - 4.667
     - dilfd_track
   * - DILFD highest divided input, tracking
     - >= 5.1 GHz
     - 5.480
     - 5.260
     - 5.692
     - dilfd_track
   * - Settled phase error, peak to peak
     - <= 5 ps
     - 0.001
     - 0.000
     - 0.206
     - loop, settling run
   * - Phase error at the start
     - >= 500 ps
     - 772.7
     - 726.1
     - 768.6
     - loop, settling run
   * - VCO cycles per reference cycle
     - 31.99 to 32.01
     - 32.000
     - 32.000
     - 32.000
     - loop, ten-cycle runs
   * - Sign of the Vctrl correction
     - +1
     - +1
     - +1
     - +1
     - loop, ten-cycle runs
   * - Supply power in lock, logic excluded
     - <= 36 mW
     - 25.16
     -
     -
     - loop, ten-cycle run

The settling run keeps refbuf, pfd, cp, lpf and bias on transistors, with the
VCO and divider chain replaced by a phase integrator fitted at that corner to
five transistor runs of the VCO with its real loads, and with the Vctrl load
of both varactor networks from an AC run. It starts at the preset Vctrl with
fb more than 500 ps behind the reference and runs for 8 us. A settling run
with every block on transistors would take 11 to 13 hours of CPU a corner
(an estimate from the CPU rate of the transistor runs), so
it is replaced by this run and by the ten-cycle runs, in which txclk_top runs
whole on transistors from a started lock for ten reference cycles, once with
fb 100 ps later and once 100 ps earlier than where the settling run rests.

The loop rests with fb 31 ps (tt), 61 ps (ss) and 27 ps (ff) behind the
reference, from the pump's residual charge at zero offset. The supporting
figures of the loop bench are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Band picked at the preset Vctrl
     - 4
     - 2
     - 6
   * - Vctrl in lock (V)
     - 1.128
     - 0.891
     - 1.065
   * - Kvco on that band (MHz/V)
     - 187
     - 206
     - 160
   * - Vctrl load of both tanks (pF)
     - 1.55
     - 1.52
     - 1.75
   * - Resting phase, fb after ref (ps)
     - 31.3
     - 61.3
     - 27.3

The block benches give the project's own rows, each at every corner. All are
met except the Vctrl load.

.. list-table::
   :header-rows: 1
   :widths: 40 20 13 13 14

   * - Row
     - Limit
     - tt
     - ss
     - ff
   * - Pump compliance, low end (V)
     - <= 0.35
     - 0.176
     - 0.209
     - 0.156
   * - Pump compliance, high end (V)
     - >= vdd - 0.35
     - 1.584
     - 1.483
     - 1.673
   * - Vctrl load of both varactor networks (pF)
     - <= 0.5
     - 2.06
     - 1.86
     - 2.18
   * - Kvco mid window (MHz/V)
     - 170 to 230
     - 194
     - 178
     - 208
   * - DILFD locking range at 4.7 GHz, low and high side (%)
     - >= 3
     - 10.5, 11
     - 4, 6
     - 15.5, 15.5
   * - DILFD locking range at 5.1 GHz, low and high side (%)
     - >= 3
     - 15, 15.5
     - 7.5, 9.5
     - 15.5, 15.5
   * - VCO cycles per converter cycle, VCO to DILFD to CML
     - 3.99 to 4.01
     - 4.000
     - 4.001
     - 4.000
   * - PFD reset pulse (ps)
     - 100 to 200
     - 139
     - 184
     - 107
   * - Comparators decide at 0.45 V, vdd - 0.45 V, vdd - 0.2 V
     - all
     - yes
     - yes
     - yes

The Vctrl load is four times the plan's share of C2. The pump and filter were
therefore scaled by two (Icp 200 uA, R 11 kohm, C1 92 pF, no MIM for C2), which
by calculation keeps the C2 pole above three times crossover with the measured
load. The model must confirm bandwidth and peaking with it, so the row stays
pending.

4. Items not met or not built
=============================

Every row of the specification that is not met, and every part that is not
built, stands in signoff/pending with its reason. CI prints that list. The
main items are listed below.

The specification's rows that need the model (bandwidth, peaking, lock time,
jitter, Vctrl margin, model agreement), the spur bench, the duty bench with
the SAR trim, and the logic with its bench and flow are not built yet. The
DILFD is not drawn, so its rows and the loop run on its schematic. Of the four
faults, the DILFD injection gate biased from the supply is planted; the
circuit fault that must move a model row, the logic fault and the layout fault
wait for their parts.

The window comparators load Vctrl with tens of millivolts of kickback at each
decision, so the logic must clock them only for the Vctrl check after
acquisition. The preset now takes C1 to within 39 mV (tt) and 48 mV (ss) of
vdd/2 in 1 us, because C1 doubled.

5. Benches
==========

Each bench is a plain ngspice deck, except the loop bench, which is a Python
command that writes and runs its own decks through signoff. The table gives
the CPU time of each bench at one corner on one thread. The whole sign-off
run, with the fault, took 124 CPU minutes and 32 minutes on 8 cores in a CI
run on a clean clone.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - Runs
     - CPU at one corner
   * - vco_tune
     - VCO over 8 bands, Vctrl at the compliance ends and mid window
     - about 45 s
   * - dilfd_track
     - VCO driving the DILFD with tracking, and a sine-driven locking search
     - about 330 s
   * - vctrl_ac
     - AC run of the Vctrl port with both tanks
     - about 2 s
   * - cml_div2
     - CML divider from sines and from the VCO and DILFD
     - 80 to 110 s
   * - dividers
     - TSPC, divide-by-4, divide-by-2 and refbuf
     - about 60 s
   * - pfd
     - PFD at +-200 ps and 0 offset
     - about 35 s
   * - cp
     - Pump currents, compliance and pulse charge
     - about 105 s
   * - bias
     - Bias start-up and preset
     - about 4 s
   * - comp_trip
     - Trip points of both comparators at their thresholds
     - 33 to 44 s
   * - outbuf
     - Output buffer amplitude and duty trim range
     - 35 to 43 s
   * - loop
     - Tuning fit, settling run and two ten-cycle transistor runs
     - 24 to 28 min
