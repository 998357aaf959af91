# Comparator input in read mode

In read mode the first comparator cut turned its bias off but left the preamplifier's tail, the drains of the input pair and the cascode gate floating. The input device on inp is 36/2, so its gate charge is large, and when out swung the floating tail followed and then relaxed through leakage and subthreshold conduction. That relaxation drew current from out for hundreds of nanoseconds, on the very node whose settling the channel is judged on.

We now hold every node of the preamplifier in read mode. PMOS switches gated by en pull the tail, dp, dn, outm, outp and the cascode gate to vdd, next to the hold on nbias. With the tail and both drains at vdd the input pair is cut off and every terminal except its gate is held, so out sees a fixed capacitance that charges with out's own edge and leaves no tail. The switches are minimum size and off while calibrating, where they only add junction capacitance.

## Results

Comparator bench, out driven through the load in 2 V steps with 1 ns edges while en is low, current into inp after each edge, schematic (`signoff sim signoff/channel.toml comparator --corner CORNER`). The first cut was run in the same bench for comparison.

| comparator | corner | 100 ns after the step, nA | 300 ns after, nA |
|---|---|---|---|
| first cut | tt | 30.4 | 2.19 |
| first cut | ss_hot | 8.90 | 0.34 |
| with holds | tt | 0.112 | 0.003 |
| with holds | ss_hot | 0.803 | 0.006 |
| with holds | ss_cold | 0.410 | 0.003 |
| with holds | ff_cold | 0.009 | 0.003 |
| with holds | sf_cold | 0.411 | 0.003 |

At tt the holds moved the trip point from -0.002 mV to -0.024 mV, well inside one 0.25 mV step of the sweep, the kickback from 0.281 mV to 0.267 mV and the decision time from 0.81 ns to 0.91 ns.

## Set-reset latch at the operating point

At ff_cold one run of the comparator bench read 153 uA from vdd in read mode. Its operating point had left the NOR latch in the middle (q and qb both at 1.49 V), with both halves conducting, and a rerun of the same deck found the other solution. A latch with two idle inputs has three operating points and the solver may land on any of them. An NMOS gated by enb (MQE) now pulls q low in read mode, so the latch has a single solution there. It is stronger than the two-PMOS pull-up of q, and q is not used while en is low.
