# Comparator hysteresis from the set-reset latch

The first cut fed the StrongARM outputs straight into a NAND set-reset latch. The comparator bench at tt showed the trip point 1.86 mV above zero on the rising sweep and 1.86 mV below it on the falling sweep, while the preamplifier output tracked the input linearly (gain near 13) on both sweeps.

The cause is the latch loading. Each StrongARM output drove one NAND input, and the gate capacitance of that input depends on the state held in the latch, because the series NMOS below it is either conducting or floating. The regeneration therefore started from a load imbalance that favoured the previous decision.

We now buffer each StrongARM output with an identical inverter and use a NOR latch behind them. Both outputs see the same load in every state. The rising and falling trip points then fell within one 0.25 mV step of each other at tt, ss_cold, ss_hot and ff_cold. With the slower preamplifier of doc/notes/comparator-calibration-supply.md they are up to 0.42 mV apart at ss_hot.
