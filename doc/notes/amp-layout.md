# Drawn amplifier

The amplifier is drawn by `layout/amp.tcl`, which `make layout` runs in Magic in batch. Every device comes from the kit's generators, and the script adds only taps, wells, wires and labels. With the units at 12.3/2.7 (P) and 5.4/2.8 (N) the cell is 58.1 um wide and 145.8 um tall (8470 um2), so it fits a column pitch of 60 um. `make layout-png` renders `doc/amp_layout.png` from the built GDS with KLayout. The PNG is a generated file.

## Floorplan

The cell is a stack of blocks, from the top:

- the P output mirror, units above their cascodes, in one n-well with an n-tap ring on vdd
- the N output mirror, cascodes above their units, in the substrate with a p-tap ring on vss
- the compensation resistors RP and RN side by side, and between them the neutralising combs from out to vgp
- the input devices MNI and MPI, and below them their replicas MNR and MPR

The resistors and the input devices share one p-tap ring on vss. Between the rows of a block lie routing channels. Every channel holds horizontal metal2 buses, one per net, and each device terminal reaches its bus by a vertical metal1 stub. A net with buses in more than one channel is joined by a vertical metal3 trunk. Each bus runs only from its first to its last connection. With full-width buses the extracted wiring on out was 108 fF and on ap 57 fF. Trimmed buses brought these to 101 fF and 35 fF, and raised the extracted bandwidth at ss_hot from 6.70 to 7.35 MHz with the bias cell as it then stood.

## Trunks

A trunk that passes over a row of the output mirrors runs beyond the dummies: between each mirror ring's side and its outer dummy the script leaves room for three trunks (`trunk_room`), clear of the ring's metal and of the dummy's diffusion, and `trunk_side` names each crossing trunk's side in the order in which they are placed from the dummies outward: gp and ap at the left, where RP and MNI sit; an, vdd and out at the right, where RN, MPI and the combs sit, with vdd between an and out. vss needs no trunk: the N mirror's p-tap ring and the ring of the resistors and inputs are joined by metal1 at both sides. The script stops with an error if a trunk that crosses the mirrors lands over their columns. Trunks that cross no mirror row (gn, vgn, vgp) still sit near the middle of their connections.

Before, each trunk sat near the middle of its connections, which is over the diode's column: the gp trunk covered 4.9 of MPD's 33.2 um2 of gate, three trunks covered 36 % of MND, and the an trunk 2.2 um2 of MNU6 and no other unit, so the diode no longer saw its units' surroundings. Metal3 over the mirrors' gates is now none; over all gates (KLayout, poly and diffusion under metal3 or metal4) it fell from 29.2 to 9.1 um2, which is the vgn and vgp trunks over the input devices, each over its replica too by the same amount.

Each input device sits in its own tap ring, tied to its source (col for MNI and MPI, repm for the replicas). The PMOS rings sit in their own n-wells. The NMOS rings sit inside a deep n-well drawn by the kit's `mvdeep_nwell_draw`, whose n-well ring is tapped to vdd. The rings carry metal on one side only, so that the drain and source strips can leave in metal1 across the tap's local interconnect. The extracted netlist holds no `_dw` net and no `Rfloat`, and the bulk of every input device and replica is its source.

Every port is labelled on its metal2 bus.

## Matching

- Each output mirror is a row of eleven columns: a dummy, four units, the diode, four units and a dummy. The diode therefore sits at the centroid of its eight units, and every unit has a neighbour on both sides.
- Each unit stands over or under its own cascode. A cascode's two fingers have their drain on the middle strip and their sources on the outer two. The unit's drain strip and the cascode's left source strip share one x, so each unit-to-cascode link is the same straight metal1 line; the right source strip joins it by a metal2 jumper on a track of its own in the link channel (`jump`). The input-side cascode is drawn in the diode's column exactly as the output cascodes are drawn in theirs. With the drain in the middle, out carries one strip of each cascode instead of two: the extracted wire on out fell from 104 to 80 fF, the column pitch from 5.18 to 4.68 um, and the bandwidth at ss_hot rose by 7 %.
- The dummies have every terminal on the rail of their half, so LVS drops them.
- The resistors are strips of res_high_po at the kit's 0.69 um width (12 of 11.6 um for RP, 10 of 10.0 um for RN, `rp_strips` and `rn_strips`), an even count so that both ends land at the bottom, joined in series by metal1. One dummy strip at each side of each resistor is shorted and tied to vss. The schematic draws the same strips as a bus instance (`RP[1..12]`, `RN[1..10]`), so both carry the same contact heads; as one resistor the schematic had read 3 % below the drawn strips at ss_hot.
- The neutralising coupling (doc/notes/compensation.md) is two interleaved metal2 combs, out and vgp, 13 fingers 0.14 um wide and apart and 5 um tall (`comb`), which the extraction reads as 5.6 fF between out and vgp. It is wiring, not a device: the kit's finger capacitor is a fixed cell that the flat extraction of the sign-off reads as bare metal, so its LVS would miss a device in the schematic.
- Every size is a variable at the top of the script. The net of the output units' gates is one too (`p_unit_gate`, `n_unit_gate`), and the script draws clean with the units' gates on ap and an, which the compensation study may choose.

## Results

| check | result | run |
|---|---|---|
| DRC, KLayout's deck and Magic's full rules | 0 errors | `signoff run signoff/amp.toml --only drc` |
| LVS | match | `signoff run signoff/amp.toml` |
| layout fault `amp_layout_cascode_drain` | caught by LVS | `signoff run signoff/amp.toml` |
| schematic fault `amp_unit_gate` | caught by LVS | `signoff run signoff/amp.toml` |

-3 dB bandwidth of `amp_ac` (limit at least 6 MHz) on the extracted amplifier, from `signoff sim signoff/amp.toml amp_ac --corner CORNER`:

| corner | first units (11/2.4, 4.8/2.5), MHz | present units, RP and RN of 400 and 330 squares, MHz | present units, strips of 71.9 and 52.4 kOhm, drains in the middle, MHz |
|---|---|---|---|
| tt | 9.26 | 8.30 | 7.82 |
| ss_hot | 7.53 | 6.75 | 6.30 |
| ss_cold | 9.97 | 8.92 | 8.59 |
| ff_cold | 11.20 | 10.02 | 9.47 |
| sf_cold | 9.85 | 8.81 | 8.44 |

The bench shows no peaking at any corner. The first units' figures were taken with the bias cell as it stood while the layout was drawn; the last column is from `signoff run signoff/amp.toml`, which ended SIGNOFF PASS (DRC in both decks, LVS, extraction, amp_bandwidth, both faults caught).

## Wire loads

The first LVS runs failed because the amplifier's schematic still held its estimated wire loads, which LVS refuses as elements that can't be drawn. A drawn block loses its estimates, so the wire loads went from the amplifier's schematic (then a device table), and the channel takes the amplifier's wiring from its extraction.

## Failures met while drawing

- The kit's `via1_draw`, `via2_draw` and `mcon_draw` measure their box as if it were in internal units. Under `units microns` they refused every box ("Via1 width must be at least 0.26um"), drew nothing and let the script go on. They are now called under `units internal`, and `make layout` fails on that message.
- The cascodes grew from 13/1 to 39/1 (P) and from 6/1 to 18/1 (N) while the layout was drawn, and LVS reported the widths. They are drawn with two fingers, source in the middle over the unit's drain, so the rows stay within the column pitch. The input-side cascodes then got their own gate lines (vcpi, vcni), which are buses and ports of their own.
- LVS found a `sky130_fd_pr__cap_var` between vdd and vss. The two-finger cascode of the left dummy reached across the n-tap ring, and poly over the tap diffusion extracts as a varactor. The first column is now placed from the reach of both devices in a column.
- Magic flagged metal1 spacing at the ring corners, where the contact's metal stood 5 nm proud of the ring's side. The ring's sides are now drawn in metal1 as wide as the contact's metal, and the contacts stop 0.4 um short of each corner.
- Magic and KLayout flagged metal1 and via spacing between a unit's source stub and the outer drain stub of the next column's dummy cascode, both on the rail bus. The column pitch now keeps those stubs 0.8 um apart, which sets it at 4.9 um.
- Magic's LU.3 flagged P diffusion more than 15 um from an n-tap in the middle of the P cascode row. A tap line now runs across each mirror's link channel between the ring's sides.
