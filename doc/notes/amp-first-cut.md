# amp first cut against the hand-calculated plan

The schematic amp works at tt (gain 8.00, linearity 0.04% in the own line fit, 9.5 MHz, no peaking, 283 ns settling in the own measure). Where the transistors disagreed with the plan we followed the transistors.

- The 5 V PMOS is weaker than the plan assumed. At 26 um2 a P unit reaches gm/Id of 8 only near W/L = 11/2.4, and the N unit is 4.8/2.5 (12 um2). A 20/1 PMOS is at gm/Id of 15, not 8.
- The 45/1 and 75/1 input devices sit at gm/Id of about 19 at tt and 14 at ss_hot, in moderate rather than weak inversion. Their source impedance together is 5.3 kOhm at tt and 7.7 kOhm at ss_hot (zin_kohm at 1 MHz), above the 4.5 kOhm in the bandwidth table. The bandwidth still reaches 7.8 MHz at ss_hot.
- With the bodies on their sources, VSG of the 75/1 PMOS is 1.02 V at tt and 1.19 V at ss_cold, and VGS of the 45/1 NMOS is 0.78 V and 0.90 V. Both gate lines therefore need about 2 V between them, so `vgp` sits near 0.35 V and `vgn` near 2.1 V.
- The replica is a 5 uA source from the bias into the diode-connected NMOS replica, the PMOS replica below it and a 70 kOhm res_high_po to vss. The resistor sets `vgp`, and the column rests at VSG of the P input device above it (1.37 V at tt, 1.30 V at ss_hot, 1.40 V at ff_cold, 1.56 V at ss_cold).
- The supply current of the amp is much lower than the budget, because each push-pull stack carries its current once from vdd to vss. The input branches draw 5 uA from vdd, not 10, and the output arrays 40 uA, not 80. The supply bench gives 66.6 uA for amp, bias and dark source together at tt, pixel current excluded.
- Iq, the input-branch current at zero input, is 4.8 uA at tt and 4.2 uA at ss_cold, because the input devices see a smaller drain voltage than their replicas.
