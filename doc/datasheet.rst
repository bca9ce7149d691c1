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
     - (dynamic)
     - pfd
   * - cp
     - Cascoded current-steering pump with 2-bit trim
     - see cp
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

RESULTS

4. Items not met or not built
=============================

Every row of the specification that is not met, and every part that is not
built, stands in signoff/pending with its reason. CI prints that list. The
main items are listed below.

PENDING

5. Benches
==========

Each bench is a plain ngspice deck, except the loop bench, which is a Python
command that writes and runs its own decks through signoff. The table gives
the CPU time of each bench at one corner on one thread.

BENCHES
