* The cells of bench duty
* dilfd, extracted by the project
* dilfd
.subckt dilfd a b
.ends dilfd
