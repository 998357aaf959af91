# Supply rejection

The `psrr` bench puts 10 mV peak on vdd (vddi with it) at zero input and reads the load current's peak to peak, at 100 kHz over two periods after 30 us and at 1 MHz over four periods after 10 us. Rows `psrr_100k` and `psrr_1m` hold each to 40 nA, 0.1 % of 40 uA, at every corner. The bench adds the part of the N input device's p-well junction (pw2dn, from col to vdd) that the extraction does not carry: 43 fF on the kit's card for the drawn well against 19.6 fF extracted. The card's own diode model moved the operating point of col when it was placed in the bench, so the rest is a 23.4 fF capacitor.

## Where the ripple enters

We split the 1 MHz ripple with small-signal runs of the same circuit (ac at 100 kHz and 1 MHz, ripple on vdd only), sensing the P and N mirror diodes, the two output arrays and the current that reaches out by other paths. The runs below are on the step-3 channel with a trial 10 kHz low-pass (3.2 MOhm, 5 pF) in front of the window follower, at tt.

| quantity at 1 MHz, peak to peak | schematic | extracted amp |
|---|---|---|
| load current, no filter | 1,093 nA | 1,133 nA |
| load current, filtered window point | 90 nA | 117 nA |
| P diode current | 13.1 nA | |
| N diode current | 12.0 nA | |
| P and N diode currents apart | 8.0 nA | |
| P array against 8 times its diode | 0.8 nA | |
| N array against 8 times its diode | 0.16 nA | |
| reaching out outside the arrays | 28.9 nA | |
| col | 0.158 mV | 0.173 mV |

Both mirrors copy their diodes to within 1 nA, so the gate lines `gp` and `gn` follow their rails closely enough. What reaches the load comes from three places:

- The input branch. The P mirror's input node `ap`, its gate line and the compensation resistor RP all move with vdd, and every capacitance from them to a node that does not (RP's body on the substrate, the N input device's drain on its p-well) draws a current that the P diode carries and the N diode does not. RP's body is the largest part.
- out itself. The P cascodes' drains sit in an n-well at vdd and their gates on `vcp`, which follows vdd, so out receives about 230 fF worth of ripple current directly (schematic; 9 nA of the 29 nA is the cascodes' drain junctions).
- The bias and the dark source. With both on a quiet supply the in-phase part of the 1 MHz ripple falls from 12.4 to 4.4 nA peak, and the quadrature part rises, so their paths partly cancel the amplifier's.

The deep n-well junction of the N input device (col to vdd) injects at col in the sense that cancels the out path, which is why feeding the deep n-well from a filtered vdd made the ripple worse.

## Attempts on psrr_1m

1. RP over an n-well on vdd. The resistor's body then follows its ends, and its capacitance no longer loads the P diode. On the extracted amplifier with the trial filter at tt, the 1 MHz ripple fell from 117 to 74.5 nA (ac), and to 53 nA (ac) and 55.2 nA (transient bench) with the kit's p-well junction counted. The kit's generator draws the resistor in its own n-well with an n-type guard ring (`n_guard 1 hv_guard 1`), which the extraction then reports as the resistor's body.
2. A cancellation capacitor from vdd to col. The out path is almost purely capacitive at 1 MHz, and a current injected at col reaches the load eight times larger and of the opposite sign, so a capacitor of about one eighth of the out path's capacitance cancels its quadrature part. With 50 fF on the extracted amplifier the ripple at 1 MHz fell to 37 (tt), 38 (ss_hot), 43 (ss_cold), 37 (ff_cold) and 42 nA (sf_cold) (ac, trial filter). The in-phase part that remains, 12 to 20 nA peak, comes mostly from the bias and the dark source, which the bank rebuilds.
3. The bank's first cut. With the window point filtered in the bank and the dark source's gate rebuilt in each column, the 100 kHz ripple rose to 45 nA at tt (extracted amplifier), because the rebuilt gate `vbp` no longer followed vdd: it moved 0.70 mV peak to peak against it at 100 kHz. The gate's noise resistor RF had its body on the substrate, and the line had no capacitance to vdd. With RF over an n-well on vdd, 5 pF of MIM from `vbp` to vdd and 45 fF from vdd to col, small-signal runs of the channel gave at most 19.3 nA at 100 kHz and 25.6 nA at 1 MHz over the five corners (ss_cold and sf_cold the worst). The 5 pF capacitor, though, starts the column's bias 10 us late: the bank's 1 uA charges it at 0.2 V/us, and the startup row missed with the reference 5 us late (doc/notes/bank-supply-rejection.md, with 2 pF and a wake-up device tried as well).
4. What is built. RF over its n-well on vdd stays, without the capacitor on `vbp`, and the cancellation capacitor CPSR in the dark source cell is set to 70 fF, the value that gives the lowest worst case over the corners in small-signal runs (0 and 90 fF at each corner, interpolated): about 60 nA peak to peak at 1 MHz against 100 nA without it. psrr_1m and psrr_100k stay in `signoff/pending` with the sign-off run's figures.

The capacitor on `vbp` needs a wake-up aid that is off by more than a threshold at rest, for example a boost of the bank's column currents for the first microseconds after the reference comes up. That is the next step.
