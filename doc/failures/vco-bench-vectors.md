# vco_tune bench printing indices as frequencies

During the first run at ss the bench listed "band 3 at vctrl 0.35 V: 9 GHz" for a case that had not settled.
In ngspice's control language vector(n) holds 0, 1, ... n-1 and not zeros, so every case that failed kept its own index as its frequency.
The figures were withheld because the failure count was not zero, but a stale value could otherwise have reached the minimum and maximum.
The result vector is now cleared with vector(n)*0, and every measure is preset to -1 before it runs so that a measure that finds nothing cannot pass on a value from the previous case.
