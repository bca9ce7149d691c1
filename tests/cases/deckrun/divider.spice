* ---------------------------------------------------------------------------
* divider.spice   Resistive divider for the deck runner's tests
* ---------------------------------------------------------------------------
.subckt divider top_node out top=1k bottom=1k
rtop     top_node  out  {top}
rbottom  out       0    {bottom}
.ends divider
