# Model fits: a swept injection overstates the DILFD's locking range

The first locking-range fit swept the sine driving the DILFD away from twice its free-running frequency at 0.5% a nanosecond and took the edge where the output phase left half the input's by 0.125 cycles. To check it, the drive was cut to 0.06 V so that the edge fell inside the sweep (tt, band 4, vdd/2). The sweep put the edges at about 4.3% on each side, while inputs stepped from the centre and held for 25 ns slipped at 3.5% below and 3.0% above, and held at 3.0% and 2.5%. With weak injection the phase settles in about 10 ns, so the sweep outran it. The fit now steps the input from lock at the centre to 5%, then 3% and 1.5%, holds each for 20 ns, and takes the first that stays locked, as a lower bound on each side. At the VCO's own swing, 5% held on both sides at tt, ss and ff (model bench runs).
