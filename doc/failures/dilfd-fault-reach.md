# DILFD gate fault missed at ss by the range and chain rows

The planted fault biases the DILFD injection switch from the supply. It was aimed at dilfd_fin_min, and the CML chain ratio (cml_div2, ratio_dilfd) was tried as a shorter target. With the fault applied to a copy of the project (schematic, 2.0 and 9.3 kohm tuning feeds), both rows were met at ss. dilfd_track gave 4.226 GHz for the lowest divided input, against 4.228 GHz without the fault, and only the locking range at 4.7 GHz fell to 0%. The chain divided by 3.9995 at band 3 and Vctrl 0.9 V, so at ss the faulty DILFD still divides there. At tt and ff the chain ratio fell to 1.93 and 1.65.

The fault is now aimed at the DILFD's free-running tracking error (dilfd_free), which compares a DILFD with its injection held at the VCO tank's DC level against the VCO at bands 0, 4 and 7. With the switch held on across the tank, that DILFD does not oscillate at tt, ss or ff (under 0.1 mV differential), so the row gets no figure and fails. The clean design gives 0.44%, 0.90% and 0.49% against the 1.5% budget, in 19 to 25 CPU seconds a corner against 300 to 340 for dilfd_track.
