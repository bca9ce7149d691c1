* The cells of bench vco_tune
* vco
.subckt vco a b
.ends vco
