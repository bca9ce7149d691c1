# Spur bench's lock point read 38 mV above the loop bench's

The spur bench places its lock from two tank runs at a fixed 4 ps step, and took their frequencies as simulated. Trap reads an LC tank 0.12% low at that step (model fits: trap reads the tank frequencies 0.13% low), so the spur bench's lock Vctrl at tt came out 38 mV above the loop bench's, and 29 mV above it at ss, both of which apply the correction. The spur bench now applies the same correction, tan(pi f h)/(pi h), to each tank run.

At tt the lock Vctrl moved to 1.0889 V (the loop bench's model puts it at 1.0815 V), Kvco there to 203.9 MHz/V, the resting phase to -1.26 ps and the spur to -88.54 dBc, against -87.90 dBc before (`signoff sim signoff/txclk.toml spur --corner tt`, schematic with the extracted DILFD, run m-spur-tt).
