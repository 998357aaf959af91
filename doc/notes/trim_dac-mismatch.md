# trim_dac linearity under mismatch

Without mismatch the dac bench sees only systematic error, so dac_dnl read 0.02 LSB on the first cut. The units are 2/12 PMOS and NMOS at 125 nA. A run of 64 copies of one unit mirrored from a diode at tt gave 2.2 % sigma for both types (a design-time deck outside benches/). In the first cut the step from code 31 to 32 swaps 31 units for 32, so it carries sqrt(63) unit sigmas, about 0.17 LSB. In the sign-magnitude DAC that step is the two half units, and the largest steps are 15 to 16 and 47 to 48 inside one half, with sqrt(31) unit sigmas, about 0.12 LSB. The limit of 0.5 LSB is then more than four sigmas away, which holds over 30 samples with their 63 steps each, so the units keep their size.

The bench takes the LSB from the two end codes and divides every step by its magnitude. A step of the wrong sign therefore reads at least 1 LSB away from its ideal and fails the 0.5 LSB limit, and a staircase that falls as a whole fails on every step. The bench also prints the smallest step (step_min_lsb), whether every step rises (monotonic) and the code at which the worst step starts (dnl_worst_from_code).

## Results

Schematic, dac bench at tt with 30 mismatch samples (`signoff sim signoff/channel.toml dac --corner tt --samples 30`).

| figure | lowest | highest | sigma |
|---|---|---|---|
| dnl_max_lsb | 0.067 | 0.292 | 0.065 |
| step_min_lsb | 0.708 | 0.934 | 0.069 |
| monotonic | 1 | 1 | |
| inl_max_lsb | 0.073 | 0.524 | 0.114 |
| lsb_na | 114.3 | 133.2 | 5.1 |

The INL comes from the two halves having separate references, whose LSBs differ by a few percent, and does not affect the search. Without mismatch dnl_max_lsb is 0.054 to 0.063 over the five corners, always at the step from 31 to 32.

## Samples from operating points

The 30 samples of the dac bench cost about 25 core minutes of the sign-off run, because each one repeats the 33 us transient of the staircase, the start-up and the output steps. The row dac_dnl now reads `benches/dac_steps.sp`, which takes the same staircase from 64 operating points of one DAC and costs about 2 s a sample. Without mismatch at tt both benches give 0.0585 LSB. The samples draw differently, because the dac bench holds four DAC copies and the draws follow the deck's instance order. Over 30 samples at tt (`signoff sim signoff/channel.toml dac_steps --samples 30`) dnl_max_lsb runs from 0.066 to 0.297 LSB (sigma 0.066), step_min_lsb from 0.703 to 0.936 and lsb_na from 111.7 to 133.4, much as the transient samples above. The dac bench still runs at every corner for its output resistance, recovery and start-up rows.
