# Trim residue centred by half an LSB

trim_sar keeps the largest code that leaves out at or below vmid, so after calibration the residue lies between -1 LSB and 0 and leans negative. A fixed half-LSB current in the DAC does not change that, because the search absorbs any fixed offset of the DAC and stops one code lower. The residue can only be centred by something that differs between calibration and read mode.

We therefore sink half an LSB from the comparator's inp pin while en is high. The search then stops where the residue minus half an LSB lies between -1 LSB and 0, and once en falls in read mode the residue lies between -0.5 LSB and +0.5 LSB. The sink is a copy of the comparator's tail diode (MND, 2 uA) at 1/32 of its current, two devices of 0.42/13.5 in series, and is off with the rest of the bias in read mode. It sits on the pin itself, ahead of any series resistance, so its current reaches out through the load and nothing else.

The DAC itself is now made of two sign-magnitude halves, each with a half unit that is always on to its bus. Code c gives c - 31.5 LSB, so code 32 gives +0.5 LSB, code 31 gives -0.5 LSB, and the range is symmetric at -31.5 to +31.5 LSB (about -3.94 to +3.94 uA). The step from 31 to 32 is the two half units together, which also keeps the major carry small under mismatch.

## Results

Schematic runs. The DAC figures come from the dac bench, the sink from the comparator bench (input_cal_na, current into inp before the first strobe) and the residues from the sar bench, where trim_sar calibrates trim_dac through the comparator against six bench offsets 25 nA apart, one LSB in all.

| corner | LSB, nA | code 32, nA | code 0, uA | code 63, uA | inp sink, nA | residue, nA |
|---|---|---|---|---|---|---|
| tt | 123.1 | 58.4 | -3.892 | 3.860 | 55.5 | -51.8 to 44.4 |
| ss_hot | 119.7 | 55.9 | -3.797 | 3.746 | 50.5 | -66.1 to 26.7 |
| ss_cold | 117.3 | 56.8 | -3.685 | 3.703 | 35.1 | -52.0 to 36.8 |
| ff_cold | 127.7 | 61.5 | -4.032 | 4.014 | 62.4 | -42.0 to 59.2 |
| sf_cold | 126.8 | 61.4 | -3.992 | 3.994 | 58.3 | -62.9 to 36.8 |

With the first-cut comparator, which has no sink, the same sar run at tt gives residues from -99.9 nA to -1.9 nA.

The sink follows the DAC's half LSB within about 5 nA at ff_cold and sf_cold but reads 35 nA at ss_cold, where the narrow sink devices and the 2/4 diode part ways, and the residue window there moves by about 0.2 LSB. With six offsets 25 nA apart the residues sample each window only coarsely, but no corner leans to one side, and every residue stays inside 0.6 LSB.

Note that the comparator's inp pin now draws this current while en is high. A bench or a model that calibrates against a comparator must include it, or its code will differ from the transistors' by up to one step.
