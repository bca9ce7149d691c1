# Charge pump: leakage at fast and hot

With the first pump, whose switches sat at the rail with L = 0.15 um, the cp bench at ff with 1.71 V and 125 C showed 128 nA flowing with both switches open. That is subthreshold leakage of the wide rail switches. Lengthening them to 0.3 um brought it to 0.9 nA in the same run. The present pump steers its current at the cascode drains, and the output gates then sit between two nodes at the same voltage, so the open-switch leakage in the same run is 0.02 nA against 200 uA of pump current.
