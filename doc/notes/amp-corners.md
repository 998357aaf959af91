# amp misses at ss_hot and ss_cold

The first cut was run once at each corner on the schematic (dc, ac, settle and startup benches, own measures). Two corners miss.

## ss_hot: output cascodes in triode

At 3.0 V, 125 C and the high resistor corner, out swings far enough at plus and minus 5 uA that the P cascode (MPC1) and the N cascode (MNC5) lose 136 mV and 78 mV of saturation margin. Linearity reads 0.65% against 0.5%. The cascode gates are set by plain diodes (MPCP, MNCN) that leave about 0.5 V across each unit at 125 C, more than the unit needs. The fix is a cascode bias that tracks Vdsat of the unit (a unit replica in series with the cascode replica) so that the unit keeps about 0.15 V over Vdsat and the cascode gets the rest.

## ss_cold: column too high for the N input device

At 3.0 V and -40 C the column rests at 1.56 V, because VSG of the P input device rises to 1.19 V and the replica resistor also reads high. The N input device then has only its Vdsat across it at +5 uA (margin -14 mV), and settling grows to 389 ns. The resistor-set `vgp` does not track the upper bound of the column window, which is vdd minus VSG of the P mirror. The fix is to set `vgp` from a replica of that bound, or to lower the resistor and accept less margin at ss_hot, where the lower bound has room.

## Outcome

Both fixes were made (doc/notes/column-window.md and doc/notes/settling-tails.md), with wider cascodes (39/1 and 18/1) and gate lines from diodes at four times the unit's density. Linearity at ss_hot is 0.21 % and settling 227 ns on the extracted amplifier in the sign-off run.
