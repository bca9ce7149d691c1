open_section   a section that is never closed
.lib one
r1  a  0  1k
.control
source one.cir
.endc
.end
