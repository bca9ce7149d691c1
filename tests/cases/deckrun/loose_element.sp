loose_element   an element outside every section
.lib one
r1  a  0  1k
.endl one
r2  a  0  1k
.control
source one.cir
.endc
.end
