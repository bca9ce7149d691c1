# Duty at mid code read from an unsettled buffer

The first outbuf bench measured ten cycles from 1 ns to 3 ns and gave a duty of 49.82% at code 32 at tt.
The same deck with the two inputs of the code-32 copy exchanged gave 50.15%, although with a symmetric sine that exchange is only a shift of half a period and cannot change a settled duty.
The error came from the start of the sine, which leaves the two gates with unequal charge, and it decays with the 4 ns time constant of the 20 kohm gate resistors and the coupling capacitors.
The bench now measures from 16 ns to 18 ns, where the two cases give 49.985% and 49.993%.
