# fb2 falling-edge counter left unknown after reset

The first scratch run of the RTL showed the falling-edge Gray counter of fb2 unknown, and every window count unknown with it. The testbench held rst_n low from time zero, so the asynchronous reset never saw a falling edge, and fb2 had no falling edge while rst_n was low, so the clocked branch never ran either. The model's divide-by-2 also holds clk_logic still during reset. Both fb2 counters now take the synchronised reset from the clk_logic domain, which goes unknown to low on the first clk_logic edge and so resets them in simulation too. The Icarus reset test covers rst_n low from time zero with no edge, a falling edge with the clock running, and a falling edge with the clock stopped.
