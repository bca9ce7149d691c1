# dilfd_lock voided by a crossing that the search expects to miss

The first dilfd_lock run at tt (schematic) printed every figure, but sign-off voided it because the measure of the sixteenth rising crossing of the DILFD's output found nothing in one run of the upper search. Above twice f0 an unlocked DILFD runs below half the input, so its last crossing can fall after the end of the run, and the bench already reads such a run as unlocked from the measure's sentinel. The crossing and swing measures of the lock runs are now listed in the bench's may_fail. The measures of the VCO run and the free-running run are not, so a dead VCO or DILFD still voids the run.
