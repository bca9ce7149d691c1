# DILFD share of the Vctrl load halved by rescaling its tank

The vctrl_ac bench at tt (1.8 V, 27 C, schematic) showed that the DILFD at 0.4 of the VCO's capacitance loaded Vctrl with 0.47 pF on its own at Vctrl 0.35 V, which is nearly the whole 0.5 pF that the loop filter's C2 can absorb for both tanks. The Vctrl load of a scaled copy is its varactor capacitance, so it falls with the scale factor while the tracking shares stay the same. The DILFD was rescaled to 0.2 of the VCO's capacitance with a coil of 8 nH a half, half the replica, switch, pair and centre-tap current (1 mA, raised to 1.2 mA afterwards for the locking range), and each fixed and bank capacitor retrimmed for tracking. Its own Vctrl load is now 0.38 pF at 0.35 V. Both tanks together still load Vctrl with about 2 pF, most of it the VCO's varactor, so the specification's budget of 0.5 pF is not met and stays open.
