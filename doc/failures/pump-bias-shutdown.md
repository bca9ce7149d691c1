# Bias: supply current with en low, and no headroom in the V/R amplifier

The first V/R leg used a PMOS-pair error amplifier and forced 4/13 of the supply (0.55 V) across two filter-resistor units. An operating point at tt with en low drew 59 uA, because the clamp that pulls the amplifier's output to vdd drove current backwards through the pair into the NMOS mirror load. With en high the amplifier's tail sat at 1.73 V, since the kit's PMOS threshold is close to 1 V at these sizes, so the tail device had no headroom. The amplifier is now an NMOS pair with a PMOS mirror load, and the leg forces 6/13 of the supply (0.82 V) across three units, which leaves the pair room at every corner. With en low the bias block now draws 0.5 nA at tt and 8 nA at ss (bias bench).
