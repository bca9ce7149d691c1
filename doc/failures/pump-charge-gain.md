# Charge pump: charge gain above 110% near zero offset

The cp bench (schematic, real bias and PFD, 100 ohm sources, 30 ps edges) gives a worst charge gain for +-100 ps of 113% at tt, 122% at ss and 126% at ff, against a wish of 100 +-10%, and a worst mean current at zero offset of -0.58, -0.96 and -0.68 uA, against +-0.5 uA. The crossings are worse (133% and -1.92 uA at ss, 1.71 V, -40 C, and 125% and -1.62 uA at ff, 1.71 V, 125 C). In a single-pump run at tt with fb 100 ps early, the PFD's own outputs already differ by 108 ps at mid-supply, because its shorter pulse (about 140 ps) does not reach the supply before the reset ends it, and the pump's drivers add about 6 ps more, because a short pulse shrinks more than a long one on its way through them. With the follower at a quarter of its present current, offsets of +-300 ps gave 95 to 99% at tt, so the excess is a fixed 8 to 16 ps of extra width rather than a wrong current. A wider PFD reset pulse would move both pulses clear of this region, and it is the next fix to try. The zero-offset current grows with vctrl (near 0 at 0.5 V, -0.6 to -1.9 uA at 1.3 V) and did not follow the dump follower's offset or the size of the steering gates in runs at tt, so its cause is still open. The same tt case at 1.3 V in a separate single-pump deck with a different print step gave -0.88 uA instead of -0.58 uA, so the zero-offset figures carry about 0.3 uA of integration error from the switching spikes.

The PFD now brings both outputs to the rail before its clear, and the switch drive passes such pulses at their full width (failure note "Detector and pump: 1.35 to 1.7 times the DC current per picosecond near lock"). With those changes the cp bench's worst charge gain for +-100 ps is 105.5%, 107.7%, 106.4%, 94.5% and 95.5% at tt, ss, ff, ss_cold and ff_hot, inside the wish of 100 +-10% (cp bench, schematic, signoff sim on a9e386b). The zero-offset current is -0.69, -1.10, -0.32, -1.78 and -1.66 uA, still outside +-0.5 uA at four corners, and its cause is still open.
