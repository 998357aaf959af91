# trim_sar at reset

start_seen, the register that holds start from the previous edge, was cleared by reset. A start that was already high when reset ended then looked like a rising edge at the first clock and launched a calibration. rst_n also released every register directly, asynchronously to clk, so the first edge after release could see some registers out of reset and others not.

We now reset start_seen high, so a start that is high through reset must fall and rise again before it launches. rst_n feeds a two-flop synchroniser that asserts with rst_n and releases on clk, and every other register takes its reset from the second flop. A calibration still takes 17 cycles from the rising edge of start to done, and code and done are held until the next rising edge.

The sar bench asserts reset for 300 ns while start is high and counts the rising edges of cal over the next 1.8 us (reset_launches). It reads 0 at all five corners on the current RTL. The same deck run outside signoff with the first-cut RTL compiled in its place reads 1, with the code left at 50 by a calibration that no edge of start requested.

strobe is still gated with rst_n itself, not with the synchronised reset, because in Icarus the enable flop is unknown until the first clock edge of a reset that is low from time 0 (trim_sar-strobe-reset.md).
