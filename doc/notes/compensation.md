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

## Numbers at tt

Operating point from the dc bench conditions at zero input on the first cut's units, device values from ngspice (`gm`, `cgg`). C_A is the input node's junctions, overlap and wire, plus the end capacitance of the resistor at its input end (about 42 fF for RP, 35 fF for RN), which the first estimate left out.

| quantity | P mirror | N mirror |
|---|---|---|
| gm3 (diode device) | 37.8 uS | 39.2 uS |
| Cgs3 (cgg of one unit) | 44.6 fF | 26.6 fF |
| C_G = 9 Cgs3 + wire | 420 fF | 254 fF |
| C_A without the resistor's end | 50 fF | 60 fF |
| C_A with it | 92 fF | 95 fF |
| R for zeta = 0.71, without the resistor's end | 139 kOhm | 82.5 kOhm |
| R for zeta = 0.71, with it | 97 kOhm | 64 kOhm |
| chosen R (res_high_po, W = 1 um) | L = 400 um, about 133 kOhm | L = 330 um, about 110 kOhm |
| zeta at the chosen R, with the end capacitance | 0.58 | 0.54 |

The first version of this note gave 110 kOhm for the N mirror at zeta 0.71, which was an arithmetic slip: its own numbers give 82.5 kOhm. By these equations the chosen resistors therefore sit below zeta 0.71, where a second-order pair alone would peak by 0.5 to 0.8 dB. The measured response shows no such peaking, because the column's input pole (about 9 MHz at ss_hot with 7.4 kOhm of input resistance and 2.45 pF) lies below the mirror pair and rounds its peak off.

## Placement against the paper's

The paper places the output gates at the input node and only the diode's gate behind R, which gives the zero of equation 4. We ran both placements on the same circuit (schematic, ac and settle benches, run once outside CI):

| placement | RP, RN (squares) | bw ss_hot, MHz | peaking ss_hot, dB | settling ss_hot, ns | bw sf_cold, MHz | peaking sf_cold, dB | settling sf_cold, ns | noise tt, nA rms |
|---|---|---|---|---|---|---|---|---|
| all gates behind R | 400, 330 | 7.40 | 0 | 229 | 9.73 | 0 | 186 | 14.6 |
| paper | 300, 300 | 7.67 | 0 | 234 | 10.86 | 0 | 158 | |
| paper | 375, 330 | 8.64 | 0 | 232 | 12.64 | 0.03 | 174 | 18.8 |
| paper | 450, 400 | 9.73 | 0.01 | 236 | 13.09 | 0.41 | 194 | |
| paper | 600, 500 | 10.54 | 1.16 | 280 | 13.92 | 2.26 | 272 | |

The paper's placement buys 15 to 30 % of bandwidth, but the worst settling does not improve, because the large-signal recovery of the weaker half and not the small-signal pole sets it. Its resistor noise reaches the output directly, and the noise estimate rises from 14.6 to 18.8 nA rms against the 15 nA stretch row. We keep all gates behind R.

## Drift

res_high_po moves from 0.83 (low corner, -40 C) to 1.21 (high corner, 125 C) of nominal. gm3 falls by about 14% at 125 C and rises by about 15% at -40 C, so the product gm3 R, which sets zeta, moves by less than the resistor alone. With the resistor's end capacitance counted, zeta stays between about 0.5 and 0.65 over the corners by this estimate, and the measured peaking stays at zero because of the input pole.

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

With the capacitors the first cut showed no peaking at tt, ss_hot, ss_cold or ff_cold (at most 0.03 dB), and 7.8 MHz at ss_hot.
