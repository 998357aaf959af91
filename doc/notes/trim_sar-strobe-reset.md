# trim_sar strobe unknown during reset

In the first sar bench run the buffered strobe showed a pulse in the first 50 ns, while rst_n was still low. The enable flop of the strobe gate has an asynchronous reset, but rst_n is low from time zero, so Icarus sees no falling edge and the flop stays unknown until the first falling clock edge. The AND with clk then passes the unknown while clk is high.

We gate strobe with rst_n as well. strobe is now 0 for the whole reset, and the enable is still held only while clk is low, so the gate stays glitch-free. The other outputs are set by the first rising clock edge inside reset.
