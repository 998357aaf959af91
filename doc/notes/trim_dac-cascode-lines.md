# trim_dac bias lines kicked by out

In the first trim_dac the 4.0 uA sink and the 63 PMOS units were cascoded, and each cascode gate line was self-biased through a resistor of about 170 kOhm to the diode of its own mirror. A swing of out reached the cascode gate lines through the cascode overlap capacitance, and the resistor carried the kick straight onto the unit gate lines (vbn, vbp), which hold several picofarads behind the reference's 1/gm. The DAC current then recovered over hundreds of nanoseconds, while the settle bench needs 0.1 % of a 40 uA step (40 nA) at 300 ns.

We measured the old cell in the dac bench as it is now, where out is driven through the load from vmid - 1.03 V to vmid + 1.03 V with 1 ns edges at codes 0, 32 and 63, and the DAC current is compared with its value 7.5 us later.

| trim_dac | corner | error 100 ns after the step, nA | error at 300 ns, nA |
|---|---|---|---|
| first cut | tt | 1250 | 231 |
| first cut | ss_hot | 1212 | 353 |

## Changes

- The DAC is now two sign-magnitude halves that share out. A PMOS half sources from code 32 up, an NMOS half sinks below it, and the other half is dumped, so no current stands on out at midscale and code c gives c - 31.5 LSB (see trim_dac-residue.md).
- The unit cascodes of each half take their gates from a diode stack of their own at 2 uA (vcp, vcn). No resistor touches a line that out can kick, and a kick on a cascode line recovers within tens of nanoseconds.
- The references keep their resistor self-bias, but the resistor now sets only the reference's own cascode gate (iref on the P side, ncref on the N side). Nothing that out moves is connected to them.
- The stacks run their lower units denser than the DAC's units, which sets the unit VDS between 0.16 V (cold) and 0.29 V (hot) and leaves the cascode at least 0.18 V at the ends of the swing at 3.0 V.

## Results

Schematic, dac bench (`signoff sim signoff/channel.toml dac --corner CORNER`). The error is the largest over codes 0, 32 and 63 and over both edges.

| corner | error at 100 ns, nA | error at 300 ns, nA |
|---|---|---|
| tt | 16.7 | 3.2 |
| ss_hot | 10.1 | 5.3 |
| ss_cold | 13.4 | 2.5 |
| ff_cold | 21.9 | 6.9 |
| sf_cold | 15.7 | 3.6 |

The worst case is always code 0, where the NMOS half is on. At code 63 the PMOS unit line vbp moves by about 1 mV at the edge at ss_hot and the error stays below 3.2 nA at 100 ns at every corner. The N units sit at about twice their saturation voltage, where BSIM still gives them a gate-drain capacitance near a quarter of the gate capacitance. Their drains follow vcn during the edge and shift by about 3 mV between the two levels of out, and through that capacitance both reach vbn. Other arrangements were tried at tt on code 0 in a design-time deck outside benches/, with out stepped the same way. All but the first used an N reference of 16 units at 2 uA, which was meant to halve the impedance of vbn.

| variant | error at 100 ns, nA | error at 300 ns, nA |
|---|---|---|
| as built | 10.2 | 1.6 |
| N reference of 16 units | 34 | 4.8 |
| the same with cascodes of L = 2 | 95 | 19 |
| the same with 1 pF on vcn | 40 | 8.4 |
| the same with vcn held by an ideal source | 31 | 10 |

The larger reference makes vbn ring, the longer cascodes put more gate capacitance on vcn and raise its kick, and a stiff vcn does not remove the tail, which therefore comes from the unit drains and not from the cascode line.

The two cascode-line stacks add 4 uA, and the dac bench reads 13.8 uA from vdd at tt against 9.8 uA for the first cut.

The lines now run at 0.4 uA (vcp) and 0.5 uA (vcn), and the bus switches shield them from out instead (trim_dac-supply.md).
