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

BLOCK_TABLE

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
