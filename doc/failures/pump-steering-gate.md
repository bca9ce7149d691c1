# Charge pump: steering gates drop 0.3 V at mid-supply

The first drain-steered pump used standard-threshold NMOS halves (4 um) in its transmission gates. A transient at tt with vctrl held at 0.9 V showed the up side's summed drain at 1.20 V and the dn side's at 0.70 V, so each gate dropped 0.2 to 0.3 V at 200 uA. Near mid-supply the PMOS half is off, because its threshold is close to 1 V, and the NMOS half has little overdrive once body effect is counted. At ss the drop would have taken the cascodes out of saturation. The NMOS halves are now the kit's low-threshold device at the same size, which keeps both gates conducting across the Vctrl range with the same gate load for up and dn.
