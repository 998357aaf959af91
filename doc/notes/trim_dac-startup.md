# trim_dac start-up after the supply ramp

The first cal bench started the search 2 us after the supply ramp and ended at code 7 where code 31 was right (tt, schematic). Out minus vmid rose from 21 mV to 45 mV at code 32 during the first 400 ns of the calibration, so every decision after the MSB was taken on a moving output. The cause was the DAC reference. Its 1 uA PMOS diode carries the gates of every unit, several picofarads, and the iref pin of the DAC fell from 2.84 V to 1.93 V between 1.5 us and 6 us after the ramp. The cal and channel benches have since started the calibration 9 us after the ramp.

The dac bench now prints the start-up as a figure. Three copies of the DAC, at codes 0, 32 and 63, get vdd from a ramp of 1 us and iref from a bench mirror that ramps with it, and startup_us is the time from the start of the ramp until the DAC current of the slowest copy stays within 0.1 LSB of its value 11 us later. Codes 0 and 63 are the slow ones, since their whole half is on out. Code 32 carries only a half unit.

| corner | startup_us |
|---|---|
| tt | 5.38 |
| ss_hot | 5.62 |
| ss_cold | 5.71 |
| ff_cold | 5.08 |
| sf_cold | 5.38 |

Schematic, `signoff sim signoff/channel.toml dac --corner CORNER`. The first-cut DAC gives 5.41 us at tt and 5.87 us at ss_hot in the same bench, so the new cell starts no slower. The bench mirror comes up with the ramp, while the channel's bias cell needs time of its own, which the cal bench's 9 us also covers.
