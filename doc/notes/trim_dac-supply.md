# trim_dac supply current

The DAC keeps its sign-magnitude halves, its 2/12 units, its cascodes and its port list, but a unit that does not feed out is now off instead of being dumped to a rail. The old cell drew both halves all the time, 7.9 uA of dumped current and 6.2 uA for its references and cascode lines, 13.8 uA at tt. The column budget leaves the DAC 3 uA at typical, so its supply current must be its output current plus the bias of its references and lines.

## Topology

- Each bit of each half has its own enable from a 3.3 V NAND and inverter: a P bit is on while d5 and its d are high, an N bit while db5 and its db are high. The bit switch sits between the unit cascode and the half's bus, as before, and is driven by the enable.
- An off unit has its switch open and its drain clamped to its own rail (MPCL0 to MPCL4 to vdd, MNCL0 to MNCL4 to vss, the half units by d5). It sits at VDS = 0 and draws nothing. The dump switches, including the bus dumps, are gone.
- Each half's bus switch now has its gate at the other half's cascode line when on (MPBUS at vcn, MNBUS at vcp, through small inverters on d5), instead of at a rail. It then cascodes its bus over most of the swing, so a step of out no longer reaches the unit cascodes and their gate line. Both are 12/0.5 for headroom at their own end of the swing, where they run in triode.
- The P reference still runs on iref (1 uA). The N reference has 7 units at 0.875 uA, and the cascode lines run at 0.4 uA (vcp) and 0.5 uA (vcn) instead of 2 uA each. MNLT is a single 2/12 device, which keeps the split of the N headroom between unit and cascode as it was.
- MOS capacitors on vbp and vbn, driven by the enables, cancel the gate-line kick of the units that switch (trim_dac-switch-kick.md).

| part | when off |
|---|---|
| P unit | bit switch open, drain clamped to vdd by its MPCL, VSD = 0 |
| N unit | bit switch open, drain clamped to vss by its MNCL, VDS = 0 |
| half unit | clamped by d5 while its half is idle |
| cascode of an off unit | no current, drain floating behind the open switch |
| bus switch of the idle half | gate at its own rail |
| enables and bus gate inverters | static CMOS, no static current |

The supply current at code 32 is iref, the N reference, both lines and the P half unit: 1 + 0.875 + 0.4 + 0.5 + 0.06 uA, 2.87 uA at tt. At code 63 the P half adds its 3.84 uA. At code 0 the N half sinks its 3.89 uA from out into vss and vdd sees only the bias.

## Results

Schematic, `signoff sim signoff/channel.toml dac --corner CORNER` (idd_ua is the vdd current at code 32, late in its staircase step, and the row dac_supply reads it at tt). dac_dnl is from `dac_steps` with its 30 mismatch samples.

| corner | idd code 0 / 32 / 63, uA | step error at 300 ns, nA | rout code 0 / 63, MOhm | startup, us | dnl, 30 samples, LSB |
|---|---|---|---|---|---|
| tt | 2.81 / 2.87 / 6.65 | 7.16 | 90.0 / 112 | 6.16 | 0.288 |
| ss_hot | 2.71 / 2.76 / 6.43 | 3.02 | 204 / 49.3 | 6.36 | 0.248 |
| ss_cold | 2.68 / 2.74 / 6.35 | 2.52 | 221 / 89.0 | 6.67 | 0.345 |
| ff_cold | 2.97 / 3.03 / 6.97 | 9.91 | 55.0 / 163 | 5.85 | |
| sf_cold | 2.95 / 3.02 / 6.94 | 3.32 | 125 / 95.7 | 6.20 | |

The old cell in the same bench read 13.8 uA at tt, a step error of 3.2 nA (tt), 5.3 nA (ss_hot) and 6.9 nA (ff_cold), rout of 163 and 49.1 MOhm at ss_hot and a start-up of 5.4 to 5.9 us. The step error at ff_cold now sits just under its 10 nA limit, and the start-up is about 0.8 us slower, because the N reference and the lines run at lower current.

The staircase also prints code_settle_100ns_na, the largest error 100 ns after any of its 63 code edges. It reads 12.8 nA at tt, 21.0 nA at ss_hot, 14.8 nA at ss_cold, 15.0 nA at ff_cold and 17.2 nA at sf_cold. A counting staircase switches units on and off together, so the search's one-sided steps are judged in trim_dac-switch-kick.md.

## Headroom at the ends of the swing

Operating points of one DAC at code 63 with out at vmid + 1.01 V and at code 0 with out at vmid - 1.01 V, design-time deck outside benches/, schematic, bit 4.

| corner | P unit VSD | P cascode VSD | P switches | N unit VDS | N cascode VDS | N switches |
|---|---|---|---|---|---|---|
| tt | 0.226 | 0.396 | 0.018 | 0.209 | 0.426 | 0.006 |
| ss_hot | 0.268 | 0.199 | 0.023 | 0.249 | 0.232 | 0.008 |
| ss_cold | 0.177 | 0.284 | 0.029 | 0.164 | 0.304 | 0.022 |
| ff_cold | 0.199 | 0.577 | 0.014 | 0.183 | 0.603 | 0.004 |
| sf_cold | 0.196 | 0.266 | 0.028 | 0.188 | 0.293 | 0.009 |

At ss_hot the old cell had 0.286 and 0.179 V on the P side and 0.255 and 0.226 V on the N side, so every cascode keeps at least its old margin. An attempt with a 1.5/12 MNLT, at the old stack's density but narrower, moved 40 mV of the N headroom from the cascode to the unit and was dropped.

## Calibration

| bench and run | amplifier | result |
|---|---|---|
| sar at tt (`signoff sim signoff/channel.toml sar --corner tt`) | none | 17 cycles, residues -51.4 to +44.8 nA |
| cal at tt without samples (`signoff sim signoff/channel.toml cal --corner tt --samples 0`) | extracted | offset_ua -0.155, code 30 |
| cal at tt with its 30 samples (`signoff sim signoff/channel.toml cal --corner tt -j 2`) | extracted | offset_ua -0.393 to +0.083, codes 19 to 43 |

The sar bench read -51.8 to +44.4 nA with the old cell. The DAC and the comparator are schematic in both benches.

## Failures on the way

- Removing the dumps alone left the code settling hundreds of nanoamperes off at the strobe (trim_dac-switch-kick.md).
- With the lines at 0.4 uA and the bus switches' gates at the rails, the step error at 300 ns read 46 nA at tt. The cascodes of the active half saw the whole step of out and kicked their line, whose recovery moved the unit drains and, through them, vbn. MOS bypass capacitors of 1 pF on the lines brought tt to 5 nA but took ss_hot to 13 nA and the ss_hot rout to 30 MOhm, since the lines then recovered too slowly to follow a 250 ns level. The bus switches with their gates on the other half's line fixed it at every corner.

## Not met

The N half's largest search steps settle to within 64 nA at 100 ns at ss_hot and ss_cold, about 0.5 LSB, against the 10 nA that a clean decision wants (trim_dac-switch-kick.md). No row reads this, and the sar and cal rows at tt are met.
