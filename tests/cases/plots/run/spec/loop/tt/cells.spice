* The cells of bench loop
* dilfd, extracted by the project
* dilfd
.subckt dilfd a b
.ends dilfd
* vco
.subckt vco a b
.ends vco
