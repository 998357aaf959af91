# trim_dac output resistance and compliance over the swing

The first trim_dac plan used plain long-channel PMOS unit sources. A characterisation run at tt (unit mirrored from a 125 nA diode, drain swept) gave about 3 nS of output conductance per unit, and it barely changed between L = 8 um and L = 16 um. Every source is therefore cascoded.

out swings by the load's high corner (24.1 kOhm at ss_hot) times 8.24 times 5 uA plus the 0.6 uA residue after calibration, which is vmid plus or minus 1.01 V at 3.0 V. The source, cascode and switches of the active half share this swing with the load. At vmid + 1.01 V the PMOS half has 0.49 V from vdd, and at vmid - 1.01 V the NMOS half has 0.49 V to vss. The unit takes 0.16 to 0.29 V of it (trim_dac-cascode-lines.md), a bus switch and a bit switch in triode take about 10 mV each, and the cascode keeps the rest. Outside its own end of the swing each half has volts to spare, since its bus switch then runs as a second cascode.

| corner | P unit VSD at vmid + 1.01 V | P cascode VSD | N unit VDS at vmid - 1.01 V | N cascode VDS |
|---|---|---|---|---|
| tt | 0.234 | 0.386 | 0.212 | 0.422 |
| ss_hot | 0.286 | 0.179 | 0.255 | 0.226 |
| ss_cold | 0.192 | 0.280 | 0.164 | 0.321 |
| ff_cold | 0.199 | 0.575 | 0.185 | 0.601 |
| sf_cold | 0.194 | 0.277 | 0.189 | 0.296 |

These come from operating points of one DAC at codes 63 and 0 with out forced, in a design-time deck outside benches/.

## Output resistance row

The dac bench drives out through the load over the swing in fourteen steps of 147 mV, 250 ns each, at codes 0, 32 and 63. The full-scale copies have their drive moved by 3.94 uA times 20 kOhm, so that out itself reaches vmid plus or minus 1.03 V (1.04 V at 24.1 kOhm). rout_mohm is the smallest resistance between neighbouring steps at any of the three codes, so a device that leaves saturation at one end of the swing shows up even when the end-to-end figure looks good. A level that has not settled within its 250 ns also reads as a low resistance.

| corner | code 0, MOhm | code 32, MOhm | code 63, MOhm |
|---|---|---|---|
| tt | 301 | 26978 | 98.7 |
| ss_hot | 163 | 13981 | 49.1 |
| ss_cold | 202 | 19672 | 64.5 |
| ff_cold | 234 | 29254 | 110 |
| sf_cold | 228 | 17303 | 53.0 |

Schematic, `signoff sim signoff/channel.toml dac --corner CORNER`. The first-cut DAC in the same bench reads 4.3 MOhm at tt and 3.2 MOhm at ss_hot, mostly because its levels had not settled in 250 ns.
