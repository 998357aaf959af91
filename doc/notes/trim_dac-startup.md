# trim_dac reference settles slowly after power-up

The first cal bench started the search 2 us after the supply ramp and ended at code 7 where code 31 was right (tt, schematic). Out minus vmid rose from 21 mV to 45 mV at code 32 during the first 400 ns of the calibration, so every decision after the MSB was taken on a moving output.

The cause is the DAC reference. Its 1 uA PMOS diode carries the gates of 79 units of 2/12 um, about 4 pF, and its cascode gate is self-biased through 180 kOhm. The iref pin of the DAC fell from 2.84 V to 1.93 V between 1.5 us and 6 us after the ramp, and the DAC's zero current moved with it.

We now start the calibration 9 us after the ramp in the cal and channel benches. The search then ends at code 31, one code from the zero crossing implied by the offset before trim. A calibration in a real frame comes milliseconds after power-up, but the start-up time of the DAC reference is not yet a row, so it stays on the pending list.
