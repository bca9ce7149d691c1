# Bench measures that could not run

The first comp_trip at tt under signoff was voided because the measure of the trip time found nothing.
That measure was also run on the NMOS comp at 0.45 V, which is expected never to decide there, so a failure that the bench anticipates voided figures that did not rest on it.
In the same deck, a flag computed as "tq > 128n" inside the control block was read as output redirection, and it wrote a file named 128n instead of a vector.
The trip measure now runs only on the three cells that must decide, and every comparison in the control blocks uses gt and lt.
In the outbuf bench, meas with a differential v(out_p,out_n) found no vector, so the difference is formed with let before it is measured.
