# Mirror size against bandwidth

The offset before trim is set by the ratio error of each 8:1 mirror, and the single diode unit dominates it. The first cut's units (P 11/2.4, N 4.8/2.5) gave 1.33 uA sigma over the 30 samples, and by the normal tail a 256-column frame then more often than not holds a column outside the DAC's range. Larger units match better but load the gate line, and the extracted amplifier has less bandwidth margin than the schematic suggests.

Runs of the ac and settle benches on the extracted amplifier (`signoff sim signoff/channel.toml ac --corner ss_hot` after `make layout`, on variants of the amp schematic and layout, run once outside CI):

| units P, N | area factor | RP, RN (squares) | bw at ss_hot, MHz | settling at ss_hot, ns | bw at sf_cold, MHz | settling at sf_cold, ns |
|---|---|---|---|---|---|---|
| 11/2.4, 4.8/2.5 | 1.0 | 400, 330 | 7.20 | 240 | | |
| 12.3/2.7, 5.4/2.8 | 1.25 | 400, 330 | 6.54 | 227 | 8.50 | 252 |
| 13.5/2.95, 5.9/3.05 | 1.5 | 400, 330 | 6.33 | 248 | 8.25 | 266 |
| 13.5/2.95, 5.9/3.05 | 1.5 | 500, 420 | 6.77 | 292 | 8.67 | 328 |

We kept 1.25 times the area. It leaves 9 % over the 6 MHz row at ss_hot on the extracted amplifier, against 5 % at 1.5 times, and by the square root of the area alone it would take the sigma to about 1.2 uA. The larger compensation resistor buys bandwidth back but slows settling, because the mirror pair then rings. The cascode-bias diodes were scaled with the units so that they keep the units' length and density.

The sigma over the 30 samples is printed as the stretch row offset_before_sigma, and the sign-off run gives 0.726 uA (offset before trim from -1.37 to +1.63 uA). That is lower than the area alone predicts. The run also changed the cascode bias, the dark source and the DAC, and we have not separated their shares, so the per-sample mirror ratios of the cal_devices diagnostic are the place to look. With the DAC's range of plus and minus 3.9375 uA, a sigma of 1.0 uA leaves about 2 % of 256-column frames with a column outside the range, 1.2 uA about 23 % and 1.33 uA about 55 %. At 0.726 uA the share is about 0.0015 %. The range of the DAC, not the calibration, sets this yield, and more mirror area would cost the bandwidth row.
