no_control   circuits without a control block
.lib one
v1  a  0  1
r1  a  0  1k
.endl one
.end
