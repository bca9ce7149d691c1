# Benches: measure results read as figures

In the first bias bench every `meas` in the control section printed its own `name = value` line, so sign-off read the intermediate times and voltages (tvco, vpre and others) as figures beside the real ones. Each `meas` now sends its output to /dev/null, and only the final echo lines carry figures. A failed measure still prints an ngspice error, which voids the run, and its sentinel value also stops the figures from being printed.
