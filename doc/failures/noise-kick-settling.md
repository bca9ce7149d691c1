# ISF kicks read before the phase had settled

The first ISF run at ss placed a 10 fC kick every 8 VCO cycles and fitted each step from cycles 4 to 7 after it. A run with kicks 30 cycles apart, compared with the same run without kicks, showed that the phase keeps moving for 10 to 15 cycles after a kick, with a time constant of about 3.3 cycles, as the amplitude settles and converts to phase through the varactors. A kick near the waveform's negative peak gave 2.5 fs at once and 83 fs settled, so the early fit missed most of the amplitude-to-phase part, which is the part that upconverts flicker.
The kicks are now 12 cycles apart, and the fit carries an exponential approach to each step with one time constant for all kicks, chosen by least squares. On the 30-cycle run the fitted settled steps agree with the kick-free comparison within 6 fs on steps of 67 to 341 fs.
The same run also shows that the oscillator's slow nodes (varactor gate bias, tail filter, about 40 ns) are still drifting at 8 ns, which is why the fit takes a smooth spline for the drift rather than one period.
