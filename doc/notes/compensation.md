# Compensation resistors of the amp input mirrors

Each input mirror is a wide-swing cascode mirror. The input node (drain of the input-side cascode, `ap` or `an`) reaches the gate line (`gp` or `gn`) through the compensation resistor, and the gate line carries the diode device and the eight output units. No DC current flows in the resistor, so the mirror ratio does not depend on it.

## Transfer function

The paper's half circuit ("Current Mode Approach: High Performance 0.35 um CMOS Class AB Push-Pull Current Amplifier", section 3, equations 3 to 6) has the denominator

    s^2 R Cgs3 (Cgs4 + Cgs5) + s (Cgs4 + Cgs5) + gm3

with the zero of equation 4 at 1/(R Cgs3). In our mirror every gate sits behind the resistor, so the capacitance alone at the resistor's input end is the input node capacitance C_A (junctions of the input device and the cascode, overlap and wire). The same denominator holds with Cgs3 replaced by C_A and Cgs4 + Cgs5 replaced by the whole gate line C_G. The zero of equation 4 does not appear, because the output units are behind the resistor too. We kept this placement because the resistor's thermal noise then enters inside the diode loop and is cancelled at low frequency, while in the paper's placement it would reach the output directly (estimated at about 6 nA rms input-referred per mirror at 130 kOhm).

The poles of equation 5 become a complex pair once 4 gm3 R C_A / C_G exceeds 1. Then

    wn^2 = gm3 / (R C_A C_G)
    zeta = (C_A + C_G) / (2 sqrt(gm3 R C_A C_G))

and the mirror is maximally flat at zeta = 0.71, which gives R = (C_A + C_G)^2 / (2 gm3 C_A C_G). Its -3 dB frequency is then wn, about 1.4 times the uncompensated gm3 / (C_A + C_G).

## Where the damping is lowest

The class AB input stage hands most of a large input current to one half: at +5 uA input the P diode carries 7.96 uA and the N diode 2.96 uA (tt), at -5 uA the other way round. gm3 of the half that carries the peak is 1.2 times its zero-input value at tt and 1.25 times at the cold corners, so zeta falls there by about 10 %. The resistors are therefore set at the swing end, for the P mirror at +5 uA and the N mirror at -5 uA, and at every corner: gm3 rises at -40 C while the resistors hardly move, so the cold corners bind.

## Numbers

Every quantity of the equations comes from one of three places:

- gm3 (`gm` of the diode MPD or MND), the gate line's device capacitance (`cgg` of the diode plus eight times `cgg` of the first unit) and the input node's device capacitance (`cdd` + `capbd` + `cgdo` of the input-side cascode and of the input device on that node), at -5, 0 and +5 uA input: the device probes of `benches/comp_devices.sp`, run as `signoff sim signoff/channel.toml comp_devices --schematic --corner tt,ss_hot,ss_cold,ff_cold,sf_cold`. The schematic's finger counts now match the layout's (MNI 5, MPI 10, the cascodes 2), so that the probed junctions are the drawn ones; with one finger each the schematic had twice the drain junction of MNI and MPI.
- The wire on ap, gp, an and gn: the capacitors on each net in the extracted amplifier, `signoff extract signoff/channel.toml amp --to build/extract`, every capacitor taken as to ground whatever its other end: ap 34.3 fF, gp 49.2 fF, an 35.4 fF, gn 28.1 fF.
- The resistors: the strips' contact heads and bodies (the body at the corner's temperature) and the strips' own capacitance to the substrate, from the kit's model in the same comp_devices run; half the strips' capacitance is counted at each end.

`tclsh scripts/damping.tcl -log build/signoff/channel.sim.comp_devices/spec/comp_devices/CORNER/run.log -netlist build/extract/amp.spice` adds them up and prints C_A, C_G, zeta, wn and the resistance for zeta 0.71 (tested in `tests/damping.test`).

The present units at the swing end, with the chosen resistors:

| corner | P at +5 uA: gm3 | C_A | C_G | RP | zeta | RP for 0.71 | N at -5 uA: gm3 | C_A | C_G | RN | zeta | RN for 0.71 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 45.7 uS | 80 fF | 606 fF | 71.9 kOhm | 0.862 | 105.8 kOhm | 47.8 uS | 81 fF | 370 fF | 52.4 kOhm | 0.824 | 70.6 kOhm |
| ss_hot | 39.4 uS | 84 fF | 594 fF | 85.1 kOhm | 0.829 | 116.0 kOhm | 37.8 uS | 83 fF | 358 fF | 62.0 kOhm | 0.835 | 85.7 kOhm |
| ss_cold | 51.0 uS | 102 fF | 618 fF | 78.3 kOhm | 0.716 | 79.8 kOhm | 57.0 uS | 83 fF | 378 fF | 57.1 kOhm | 0.721 | 58.9 kOhm |
| ff_cold | 53.1 uS | 76 fF | 619 fF | 60.7 kOhm | 0.892 | 95.7 kOhm | 58.7 uS | 78 fF | 378 fF | 44.2 kOhm | 0.823 | 59.5 kOhm |
| sf_cold | 50.5 uS | 96 fF | 619 fF | 79.6 kOhm | 0.732 | 84.5 kOhm | 57.2 uS | 83 fF | 378 fF | 58.0 kOhm | 0.713 | 58.5 kOhm |

At zero input (tt) the gate lines are C_G = 567 fF (P) and 355 fF (N), of which 512 fF and 323 fF are the nine devices' cgg, against the 420 fF and 254 fF of the first cut's units; zeta is 0.93 (P) and 0.90 (N) there. At ss_cold the P input node grows to 102 fF at +5 uA because MNI, carrying 7.6 uA with the diode's large gate voltage above it, comes close to the edge of saturation and its drain capacitance rises.

The chosen resistors are 12 strips of 0.69 x 11.6 um (RP) and 10 strips of 0.69 x 10.0 um (RN) of res_high_po, 71.9 and 52.4 kOhm at tt with their contact heads, so that zeta is at least 0.71 at the swing end at every corner; sf_cold (N) and ss_cold (P) bind. The previous 400 and 330 squares of 1 um strips (130.5 and 107.7 kOhm at tt as one resistor, 3 % more as the strips that were drawn) sat at about 0.5 to 0.6 by this estimate. The 0.69 um strips, the kit's own width for this resistor, carry about half the capacitance of 1 um strips for the same resistance (12.0 fF for all of RP at tt), and the schematic now draws the same strips, each with its contact head, as a bus instance (`RP[1..12]`, `RN[1..10]`).

This estimate leaves out the input device's drain conductance, which near the edge of saturation adds damping: the measured overshoot below stays small at ss_cold, where the estimate is lowest.

## What the benches show

Extracted amplifier, runs of `signoff sim signoff/channel.toml ac settle overrange --corner tt,ss_hot,ss_cold,ff_cold,sf_cold` and `signoff sim signoff/channel.toml dc --corner ss_hot,tt`. The ac bench now also runs at -5 and +5 uA input; bw_mhz is the zero-input figure that the bandwidth row reads, and peaking_db is printed and judged at all three points.

| corner | bw, MHz (0, -5, +5 uA) | peaking, dB, worst of three | settling to 0.1 %, ns | full-scale overshoot, % | over-range recovery, ns |
|---|---|---|---|---|---|
| tt | 7.57, 7.74, 7.78 | 0 | 146 | 0.28 | 181 |
| ss_hot | 6.11, 5.83, 5.54 | 0 | 190 | 0.22 | 201 |
| ss_cold | 8.22, 8.62, 8.18 | 0 | 171 | 1.46 | 192 |
| ff_cold | 9.17, 9.35, 9.37 | 0 | 123 | 0.21 | 158 |
| sf_cold | 8.08, 8.43, 8.10 | 0 | 165 | 1.18 | 191 |

dc at ss_hot: gain 8.012, linearity 0.318 % of 40 uA. Before this change the same benches read 6.54 MHz at ss_hot, 8.14 % full-scale overshoot at ss_cold (the -5 to +5 uA step), 257 ns of settling at ss_cold and 300.2 ns of over-range recovery at ss_hot. The input-referred noise at tt fell from 15.09 to 13.77 nA rms with the smaller resistors.

How the bandwidth at ss_hot was kept above 6 MHz while the resistors fell by 45 % (extracted, ss_hot bandwidth and ss_cold overshoot):

| step | RP, RN at tt | bw ss_hot, MHz | overshoot ss_cold, % | over-range ss_hot, ns |
|---|---|---|---|---|
| as found | 130.5, 107.7 kOhm | 6.54 | 8.14 | 300.2 |
| 0.69 um strips, trunks beyond the dummies | 99.6, 80.1 kOhm | 6.05 | 3.5 | 312 |
| output cascodes with the drain on the middle strip | 99.6, 80.1 kOhm | 6.51 | 4.4 | 307 |
| zeta at least 0.71 at every corner | 71.9, 52.4 kOhm | 6.07 | 1.6 | 317 |
| neutralising coupling, out trunk apart from an | 71.9, 52.4 kOhm | 6.11 | 1.46 | 201 |

With the drain on the middle strip, out carries one strip of each two-finger cascode instead of two, and the extracted wire on out fell from 104 to 80 fF; the bandwidth rose by 7 % (doc/notes/amp-layout.md).

The bandwidth is what limits how far the damping can go: with gm3 and C_G fixed, a mirror whose R and C_A keep zeta at 0.71 has wn = 2 zeta gm3 / C_G whatever C_A, so the margin above 6 MHz (1.8 %) can grow only with more current or smaller units, both outside this change.

## Over-range recovery

After 1 us at +10 uA input (15 uA of pixel current), out clips at 2.79 V at ss_hot and the P units and their cascodes are in triode. `benches/overrange.sp` then steps to 0 and to -5 uA and `scripts/overrange.tcl` times how long the load current takes to stay within 40 nA of its settled operating point.

The triode is not what sets the time. Runs on the extracted amplifier at ss_hot with the resistors above and without the neutralising coupling (317 ns), each changed in one way, outside CI:

| change | recovery, ns |
|---|---|
| none | 317 |
| out held below 2.62 V by an ideal clamp, so that the P stack leaves deep triode | 319 |
| 2 pF on vcp and vcn inside the amplifier | 320 |
| 100 pF on vcp and vcn | 292 |
| 1 nF on vgn and vgp | 176 |

The tail comes from the replica gate lines vgn and vgp. The column moves by about 100 mV on the step (more out of over-range than on a linear step, since the class AB input stage's gate voltages go with the log of the current), and the input devices' gates (about 70 fF to col each, and their overlap to ap and an, which move the same way) put charge on vgn and vgp. The lines recover with a time constant of about 70 ns through the replicas and the window follower in the bias cell, col follows them, and the 2 pF column line's current, 8 times over, is the output's error, a few hundred nA that decays with the lines. Without the coupling below, a linear +5 to -5 uA step takes 294 ns at ss_hot to come within 40 nA by the same measure.

The output swings the other way from the column, about 20 times as far. A small capacitance from out to vgp returns the charge: the extraction's out-to-vgp capacitance against the recovery at ss_hot, ideal capacitors added to the extracted amplifier (only vgp; both lines at 3 fF each gave 225 ns and at 8 fF each 337 ns):

| out to vgp | 3 fF | 4.4 fF | 5.7 fF | 7.5 fF | 11.2 fF |
|---|---|---|---|---|---|
| recovery at ss_hot, ns | 268 | 219 | 200 | 247 | 307 |

The kit's smallest MIM capacitor, 2 x 2 um, is about 9 fF (11 fF at the high corner), too much. Its 2.4 x 4.6 um finger capacitor is about 4.4 fF, but sign-off extracts the layout flat, where the finger cell is only metal, so LVS finds the schematic's device missing. The coupling is therefore drawn as wiring: two interleaved metal2 combs (13 fingers, 5 um tall) between the resistors, on an out bus that the out trunk brings down to the resistor channel. The extraction reads 5.6 fF between out and vgp, in the middle of the range above. The schematic carries it as a note, not as a device, and schematic runs (`--schematic`) leave it out. The out trunk runs with vdd between it and the an trunk; beside an it put 5.6 fF from out onto the N mirror's input node and cost 2.3 % of bandwidth.

## Placement against the paper's

The paper places the output gates at the input node and only the diode's gate behind R, which gives the zero of equation 4. We ran both placements on the same circuit (first cut, schematic, ac and settle benches, run once outside CI):

| placement | RP, RN (squares) | bw ss_hot, MHz | peaking ss_hot, dB | settling ss_hot, ns | bw sf_cold, MHz | peaking sf_cold, dB | settling sf_cold, ns | noise tt, nA rms |
|---|---|---|---|---|---|---|---|---|
| all gates behind R | 400, 330 | 7.40 | 0 | 229 | 9.73 | 0 | 186 | 14.6 |
| paper | 300, 300 | 7.67 | 0 | 234 | 10.86 | 0 | 158 | |
| paper | 375, 330 | 8.64 | 0 | 232 | 12.64 | 0.03 | 174 | 18.8 |
| paper | 450, 400 | 9.73 | 0.01 | 236 | 13.09 | 0.41 | 194 | |
| paper | 600, 500 | 10.54 | 1.16 | 280 | 13.92 | 2.26 | 272 | |

The paper's placement buys 15 to 30 % of bandwidth, but the worst settling does not improve, because the large-signal recovery of the weaker half and not the small-signal pole sets it. Its resistor noise reaches the output directly, and the noise estimate rises from 14.6 to 18.8 nA rms against the 15 nA stretch row. We keep all gates behind R.

## Drift

The strips move from 0.84 (ff_cold, low resistor corner) to 1.18 (ss_hot) of their tt value, and to 1.09 at ss_cold and 1.11 at sf_cold. gm3 at the swing end falls by 14 to 21 % at 125 C and rises by 10 to 23 % at -40 C, so the product gm3 R that sets zeta is largest at the cold slow corners, where the table above binds.

## What the ac bench showed

The mirror is not the only source of peaking. Without decoupling, the replica gate lines `vgn` and `vgp` follow the column through the input devices' gate capacitance, and that alone gave 0.24 dB of peaking with the resistors shorted. A 2 pF MIM capacitor on each line (CGN, CGP) removes it and also keeps the replica's noise off the input devices. The capacitors now sit in the bias cell, on lines held by the replica diodes from the window follower (doc/notes/column-window.md). Runs of `benches/ac.sp` at tt on the first cut, schematic:

| CGN, CGP | R_P, R_N (squares) | bw_mhz | peaking_db |
|---|---|---|---|
| none | 1, 1 | 8.82 | 0.24 |
| none | 120, 100 | 9.63 | 0.49 |
| none | 240, 200 | 10.18 | 1.19 |
| 2 pF | 90, 75 | 7.73 | 0.00 |
| 2 pF | 240, 200 | 8.42 | 0.00 |
| 2 pF | 400, 330 | 9.53 | 0.00 |

With the capacitors the first cut showed no peaking at tt, ss_hot, ss_cold or ff_cold (at most 0.03 dB), and 7.8 MHz at ss_hot. With the present resistors no point of the ac bench peaks at any corner, at zero input or at either swing end.
