# Slow settling tails of the amplifier

The settle bench at ss_hot read 373 to 400 ns on the first cut. We froze one node at a time with a large bench capacitor and reran the bench (schematic, 2 us plateaus, run once outside CI), which separated the slow parts of the response.

| node frozen | worst settling at ss_hot, ns |
|---|---|
| none (replica follower on 2.5 uA) | 483 |
| none (follower on 20 uA) | 370 |
| array cascode gates `vcp`, `vcn` | 231 |
| replica common node `repm` | 266 |
| comparator preamp (tail, drains, bias) | 297 |

## Array cascode gates

When out swings by 2 V, the 8 x 39/1 P cascodes and 8 x 18/1 N cascodes couple about 0.1 pC into their gate lines through the gate-drain overlap. With the lines biased by 2.5 uA diodes and the input-side cascode on the same line, `vcp` dipped by 200 mV and `vcn` by 145 mV and recovered over 200 ns. Their sources follow and the input-side cascode moved the mirror's input node.

- The input-side cascodes now have their own gate lines `vcpi` and `vcni` from separate diodes at the same density, so the output swing no longer reaches the input side.
- The array lines are biased at 20 uA (eight copies of the input-side diode, since a narrow PMOS shifts its threshold), each with a MOS bypass of about 1 pF to its own rail, which takes the recovery to about 25 ns.

With both, the worst step at ss_hot went from 370 to 229 ns on the schematic. The comparator's preamp contributes the remaining tail of about 25 nA at 500 ns, and its fix is in doc/notes/comparator-disabled.md.

## Replica lines

See doc/notes/column-window.md. The follower's tail was raised from 2.5 to 20 uA.
