# Spur figure set by the start of the lock run

Lock runs that started 15 to 20 ps away from the resting phase, at the fitted lock Vctrl, reached a steady phase within about 45 reference cycles and gave -83.6 to -85.2 dBc (spur bench, schematic, tt, ss and ff). A 300-cycle scratch run at ff from such a start showed that the tuning-node ripple at the reference frequency kept falling, from 110 uV at cycles 40 to 60 to 40 uV at cycles 280 to 300, while the C1 voltage crept by 5 uV a cycle at first. The charge that the loop moved onto C1 while it pulled the phase in flows back through the filter resistor with a time constant of R C1 (about 1 us), and that current adds a sawtooth to the ripple. The phase at the detector does not show it, because Vctrl stays at the lock point while the current decays.
The lock run now starts from a held run in which fb is moved through three phases (-4, +4 and +12 ps from the intended lag) with Vctrl held at the lock point. The phase at which the pump gives the held Vctrl no net charge is taken between the two probes that straddle zero, and the lock run starts there with C1 and Vctrl at the lock point. The free loop rests 3 to 5 ps earlier than the probes predict, because the ripple on a free Vctrl changes the pump's charge, but from that start the ripple settles within 20 cycles. 300-cycle scratch runs from the probed start gave -86.7 to -87.0 dBc at tt, -87.0 to -87.2 dBc at ss and -91.6 to -92.7 dBc at ff over 20-cycle windows, against -86.87, -87.06 and -92.24 dBc from the bench's 16 settling cycles. The bench fails when the window's phase is more than 8 ps from the probed resting phase.
Two probe layouts failed first. With the held run at reltol 1e-4 up to one cycle before the probes, the first probe's charge was still settling (-1.10 and -1.69 fC in consecutive cycles against -2.07 fC in a run at 1e-5 throughout, ff), so the held run now runs at 1e-5 with four settling cycles. Holding the C1 node instead of Vctrl, so that Vctrl keeps its ripple, did not give a usable probe, because the charge then reaches the held node through the filter resistor with the time constant of R and the Vctrl load (about 22 ns), and one probe would need more than ten cycles.
