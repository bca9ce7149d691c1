# Model fits: a shorter tank run reads the DILFD before it divides

The tank runs (VCO with its loads, 5.5 ns at 4 ps, frequency read from 3 ns) take two thirds of the fits' CPU time, so they were shortened to save time. Run to 4.5 ns with the frequency read from 2.5 ns, the slowest band at tt gave only 9 rising edges in the window against the 10 the measurement asks for. Run to 5.0 ns from 2.5 ns, the DILFD at ss, band 7 and 0.855 V read 4e-4 off half the VCO's frequency, against the fits' tolerance of 3e-4, because it was still pulling in at the weakest swing. Over the tt runs the earlier start also read the VCO 10 to 90 ppm high, as its slow nodes were still settling.

The tank runs keep 5.5 ns with the frequency read from 3 ns. The fits' time was cut elsewhere, as the note on the model bench's CPU time describes.

The tank start was later moved close to the settled swing, after which the VCO's swing settles within 1 ns (see the note on the tank start). The runs are now 3.5 ns long with the frequency read from 1 ns, and the divide check counts edges over one window in place of comparing mean frequencies (see the note on the divide check).
