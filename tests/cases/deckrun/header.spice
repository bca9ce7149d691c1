* corner header of the deck runner's tests
.param vdd=1.8
.temp 27
