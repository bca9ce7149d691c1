# Spur bench: the tolerance switch moved the resting phase

To save time the lock run settled at reltol 1e-4 and was tightened to 1e-5 (stop, option, resume) two cycles before the measuring window. Once fb came from a sine squared by a second reference receiver, the phase error at the detector jumped by 7 ps at the switch (tt, schematic) and was still moving through the window, which failed the bench's settling check. At reltol 1e-4 the pump's charge a cycle is computed about 1.4 fC off, which the loop takes up as a phase offset, so the loop must settle again after the switch. Scratch runs of 65 cycles at one tolerance, all from the same start 18 ps from the resting phase, gave -83.59 dBc at reltol 3e-6, -83.64 dBc at 1e-5, -84.16 dBc at 2e-5 and -84.23 dBc at 3e-5 (tt, schematic; these starts overstate the spur, see the note on the start of the lock run).
The lock run now uses reltol 1e-5 throughout.
