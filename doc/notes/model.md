# Real-number model of the channel

The model (`model/channel_model.sv`) follows the column current to the comparator decision with `real` signals and runs in Icarus with `rtl/trim_sar.sv`. Its parameters come from block runs made by the model bench at the corner it is run at, and its calibrated code is compared with the transistors' at the same corner.

## Equations

The input devices split the input x between the two halves with a constant product of their branch currents, which is the class AB law near weak inversion:

- upper branch = (s + x) / 2 and lower branch = (s - x) / 2, with s = sqrt(x^2 + 4 Iq^2)
- load current = g_up x upper - g_down x lower + residual, where g_up and g_down follow from the mean gain g and the ratio r of the halves: g_up = 2 g r / (1 + r), g_down = 2 g / (1 + r)

In read mode x is the column current less the dark source's error. The DAC adds lsb x (code - 31.5) plus the measured deviation of that code, and in calibration the comparator's half-LSB sink is subtracted. The comparator decides on the rising strobe whether load current x load resistance lies above its trip point.

The amplifier's response is two poles of natural frequency f0 and quality Q, fitted through the -3 dB and -6 dB points of the ac run. The model steps them at 1 ns with matched poles, y[n] = a1 y[n-1] - a2 y[n-2] + (1 - a1 + a2) u[n-1], with a1 = 2 exp(-w0 T / 2Q) cos(wd T) for a complex pair (the sum of the two exponentials for real poles) and a2 = exp(-w0 T / Q). The DAC and the sink act on out after the poles.

## Parameters

`scripts/model.tcl` writes `model_params.txt` into the run folder, with a comment above each number that names the run and the fit that made it. The block runs are decks under `benches/model/`:

| deck | circuit | parameters |
|---|---|---|
| dc.sp | the channel in calibration mode, row deselected, -5 to +5 uA in 0.5 uA steps; then read mode at the dark level | gain, half_ratio, quiescent_ua, offset_residual_ua, dark_error_ua |
| ac.sp | the channel in read mode with the 2 pF column line | pole_natural_mhz, pole_quality |
| dac.sp | trim_dac alone, driven straight at its switches, out through the load | dac_lsb_ua, dac_deviation_ua_NN, load_kohm |
| comparator.sp | the comparator with its bias as the column makes it and strobe from 1.8 V logic, out - vmid raised 0.125 mV per strobe | comparator_trip_mv, comparator_sink_ua |
| comparator_mismatch.sp | the same circuit at 8 mismatch samples, 0.5 mV per strobe | the trip point's sigma |
| columns.sp | bias, dark source, amplifier and DAC at 256 mismatch samples, operating points | each column's half ratio, quiescent current and dark error |
| cal.sp | the cal bench's channel with trim_sar in d_cosim, five calibrations at known row currents | the transistors' codes |

The header of `columns.sp` and `comparator_mismatch.sp` is the corner's header with `MC_MM_SWITCH=1` and without its seed, and each sample is drawn by `setseed k` and `reset` before its analysis, so the frame is the same on every run. Column k of the frame takes its comparator trip point from the normal law with the sigma of the 8 comparator samples (Tcl's generator with seed 1), because 256 transient runs of the comparator would cost about 40 minutes a corner. That is the only part of the frame's spread that is drawn rather than simulated.

## Bench

The transistors calibrate with the row drawing 5 uA less -0.4, -0.2, 0, +0.2 and +0.4 uA, which with the 100 MOhm shunt of the cal circuit are -0.384 to +0.416 uA at tt. The codes span 5 to 56, so an error of the model's LSB or gain moves its code at the ends of the range. The model then calibrates at the same currents, and `code_error` is the largest difference. The frame is 256 copies of trim_sar and the model, one per column, calibrated at the dark level; `fpn_before_ua` is the rms of the column offsets at code 32, and `fpn_after_ua` the rms after calibration. `frame.txt` in the run folder lists every column.

The model bench runs its decks two at a time and takes about 5 minutes a corner on a loaded machine (calibrations 4 minutes, 256 operating points 2.3 minutes).

## Results

From `signoff run signoff/channel.toml`, the amplifier extracted, every other block from its schematic:

| corner | transistors' codes | model's codes | code_error | fpn_before_ua | fpn_after_ua | worst column after |
|---|---|---|---|---|---|---|
| tt | 56 43 30 18 5 | 56 43 30 18 5 | 0 | 0.928 | 0.157 | 0.405 |
| ss_hot | 57 44 30 17 4 | 57 44 30 17 4 | 0 | 0.771 | 0.126 | 0.310 |
| ss_cold | 57 43 30 17 3 | 57 43 30 17 3 | 0 | 1.046 | 0.112 | 0.291 |
| ff_cold | 54 42 30 18 6 | 54 42 30 18 6 | 0 | 1.108 | 0.188 | 0.415 |
| sf_cold | 55 43 31 18 6 | 55 43 31 18 6 | 0 | 1.024 | 0.142 | 0.347 |

The frame's calibrated codes lie between 3 and 61, so no column of these frames sits outside the DAC's range. The rms before trim is higher than the cal bench's 0.726 uA sigma over 30 samples, because it holds the mean offset as well and is taken over other draws.

Own rows `model_fpn_before` (stretch, 1.0 uA) and `model_fpn_after` (0.6 uA) read the two figures, and the locked goals record those rows (`spec.model_fpn_before` and `spec.model_fpn_after`). A run lists only figures named `spec.ROW`, so a goal that named the model bench's own figure found nothing.

## Sensitivity to a wrong model

With the tt run's parameters and the same five currents, the model was run once in Icarus with `dac_lsb_ua` 10 % high and once 10 % low (outside CI, on the run folder's files):

| dac_lsb_ua | model's codes | difference from the transistors |
|---|---|---|
| as fitted | 56 43 30 18 5 | 0 |
| 10 % high | 54 42 30 19 7 | 2 |
| 10 % low | 59 44 30 16 2 | 3 |

The row therefore fails a model whose LSB is 10 % off.

## Planted fault

`tests/faults/level_up_code_swap.patch` crosses the true and complement outputs of the shifter on code bit 1 in `spice/channel.spice`. The DAC's own block run drives its switches directly and does not see it. At tt (`signoff sim`, outside CI) the transistors' codes became 55 43 31 19 3 and the model's 54 41 28 16 3, because the dc run at code 32 now holds bit 1 set too and moves the model's residual. `code_error` reads 3 and the row `model` fails at every corner in the sign-off run's fault check.
