# Noise budget reading the wrong ngspice plots

The first held-tank run of the noise budget at ss stopped with "no such plot named noise3". Each operating point ran a noise analysis and then three transfer-function analyses, and ngspice numbers its noise plots in order only while no other analysis comes between them, so the second point's spectrum was not in the plot that the deck selected by number.
All noise analyses now run first, each writing its own raw file, and the transfer functions follow. A noise vector that the budget cannot name, or a raw file with a missing point, stops the bench rather than dropping a source.
