# Stopped VCO costing most of each lock run

With the bias block in dilfd_lock, the VCO and its load DILFD were stopped for the lock search by setting their supply to 0 V. The run at tt took 314 CPU seconds (schematic). The start-up kick still set the unpowered tanks to 1.9 V, so they rang below ground through their coils, which raised the iterations by a third and moved the shared Vctrl from 0.35 V to 0.37 V through its 1 kohm, about 0.1% of the DILFD's free-running frequency. Even quiet, the unpowered VCO and load DILFD took 5.4 s of an 8.5 s lock run on the extracted cell (scratch runs at tt), because ngspice evaluates every device in every iteration.

The supply and the kick now follow the parameter vco_on, which is set to 0 with alterparam and a reset before the lock search, so the stopped tanks start at 0 V and Vctrl stays at 0.35 V. The searches take four bisection steps of 1% in place of five of 0.5%. The bench then takes 147 to 181 CPU seconds a corner on the extracted cell, of which the stopped VCO and load DILFD are still about 60%. The VCO and its load DILFD have since left the lock search altogether, as the note on the DILFD benches paying for stopped tanks describes.
