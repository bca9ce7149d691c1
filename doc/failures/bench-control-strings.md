# Benches: ngspice control strings and vector minimum

Three control-section constructs did not do what they appear to do in ngspice 45, and each was found from a run's output.

In the first vctrl_ac deck a foreach over lo, mid and hi echoed `cvctrl_${name}_pf`, which printed the name literally, and `min(load)` of a single vector printed nothing. The figure lines are now written out for each point, and the vector minimum and maximum use vecmin and vecmax. A variable can be placed inside a word as `{$name}`, which works in echo and set but not when reading a variable whose name is built that way.

In the first trim-code runs of the cp bench `if $side = up` was false for both up and dn, because `if` compares numbers and not words. Both runs of each code then stopped the same clock and printed the same current to six digits. The loop now runs over 0 and 1 and sets the word from the number.
