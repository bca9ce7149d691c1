# Divide ratio of 16 in the first transistor loop run

The first run of the loop bench with every block on transistors (typical corner, schematic) counted 15.4 VCO cycles per fb cycle, and Vctrl ran down to 0.12 V within ten reference cycles.
Probing the chain showed the DILFD tank swinging only 15 mV while the CML divider toggled at 2.44 GHz, half the VCO frequency. The DILFD had not started from the bench's 0.1 V start kick, and the CML divider was dividing the VCO signal that reaches the DILFD outputs through the injection switch.
The loop then saw fb at twice its expected rate, so the detector pumped down without end. This is the failure that the review finding DR-12 describes, from another cause, and the divide-ratio count of the loop bench is what exposed it.
The DILFD revision that followed starts reliably, and the loop bench now starts both tanks and the CML divider's outputs from a 0.2 V differential imbalance, because a noiseless run otherwise stays at the balanced point.
