Design review
=============

The plan was reviewed before design work from the specification, the plan
and the locked limits alone, and a second reading of the plan followed. The first cut was then read and run at the corners and
crossings, and its cases are in the third table. The change of the plan that
closes them was reviewed from the specification and the changed plan alone,
and those cases are in the fourth table. Each finding names its failing case,
its severity, the fix that the design carries, and the run that covers it.
The figures of the first two tables come from the first cut's schematic
netlists, in ``signoff run signoff/channel.toml``; the third and fourth
tables name their runs. What is still open stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - ss_cold at 3.0 V with the input bodies at the rails: the two input
       gates need 3.13 V together before the replica gets any room
     - serious
     - each input device and its replica in its own well tied to the
       column, wide input devices near weak inversion
     - ``dc`` at tt: gate lines 2.145 V and 0.348 V, column 1.370 V,
       smallest VDS minus Vdsat 110 mV at +5 uA; ``startup`` at every
       corner (4.23 to 4.81 uA); at ss_cold the column rests at 1.56 V and
       settling misses, which is listed
   * - DR2
     - 30 mismatch samples with 10/1 and 20/1 mirror units give 2.2 uA
       sigma before trim, past the DAC's range in one sample of 30
     - serious
     - mirror units near gm/Id of 8 /V, about 26 um2 (P) and 12 um2 (N)
     - ``cal`` with 30 samples at tt: offset before trim has 1.33 uA
       sigma, worst -3.04 uA, and ratio_p, ratio_n are printed per sample;
       ``ac`` at ss_hot on the same sizes gives 7.63 MHz
   * - DR3
     - StrongARM kickback of 12 to 40 fC dips out by 20 to 67 mV and the
       SAR settles 1 to 3 uA off
     - serious
     - preamplifier of 5 V devices ahead of the StrongARM, biased only
       during calibration
     - ``comparator`` at every corner: trip point within 0.002 mV of zero,
       kickback at most 0.40 mV (row kickback); ``trim`` runs the static
       code sweep ``codesweep`` and the ``cal`` bench at each corner, and
       the calibrated code equals the sweep's code at all four (row
       trim_code)
   * - DR4
     - ss_hot at +5 uA: 24.1 kOhm load, out spans 0.51 to 2.49 V, array
       cascodes leave saturation
     - serious
     - 0.5 V per array and cascode at 65 uA and 125 C, cascode bias that
       tracks Vdsat, the same for the DAC
     - ``dc`` prints the smallest VDS minus Vdsat at -5, 0 and +5 uA;
       ``dac`` gives at least 257 MOhm over vmid plus or minus 1 V (row
       dac_output_resistance); at ss_hot the output cascodes still leave
       saturation and linearity misses (0.655 %), which is listed
   * - DR5
     - simple mirrors: diode at VGS, units near 0.25 V, the N ratio loses
       3.5 to 4.3 % to channel-length modulation
     - serious
     - wide-swing cascode mirrors on the input side too, compensation
       resistor between input node and gate line
     - ``dc`` at tt: diode and unit VDS 0.413 and 0.415 V (P), 0.386 and
       0.388 V (N); ``cal`` without mismatch gives -0.01 to 0.19 uA before
       trim over the four corners
   * - DR6
     - level_up at 1.6 V logic against 3.6 V, -40 C, fs skew does not flip
     - serious
     - pull-downs with 1.5 times the strength needed at that point
     - ``shifters`` at every corner, 1.75 ns at worst (row
       level_up_delay); one run outside CI at fs, 1.6 V logic, 3.6 V and
       -40 C gave 1.19 ns, and the pull-down still flipped at an eighth of
       its width; the crossing runs as a set are listed
   * - DR7
     - MSB strobe 100 to 200 ns after the full-scale step that cal makes
     - minor
     - trim_sar waits three clocks before the first trial, 17 cycles in all
     - ``cal`` at every corner prints out minus vmid at each strobe (1.9 to
       2.7 mV at the first trial, code 32); these are not yet compared with
       the settled value for each code; ``sar`` gives 17 cycles at every
       corner (row sar_cycles)
   * - DR8
     - a fully-on nfet_g5v0d10v5 gets negative thermal noise, the estimate
       left out the arrays and the dark source
     - minor
     - noiseless bench source at the column, PMOS switches on in read mode,
       contributions listed
     - ``noise`` at tt: 12.3 nA rms, of which the input devices 6.8, the
       N mirror 8.4, the P mirror 4.4, the dark source 1.8 nA
   * - DR9
     - the whole-channel error allowance added to 5.2 % against 5 %
     - minor
     - the whole-channel rows judge settling to 0.1 % after real row
       changes; the measure fails below half of 8 times the input step
     - ``channel`` at tt, 251 ns; the settling measure's tests include a
       dead and an inverted channel, which must fail
   * - DR10
     - a fault on a row with mismatch samples reruns 34 times
     - minor
     - faults aim at the ``dc`` bench, the model bench, the logic bench and
       LVS
     - faults bias_cascode_diode (gain), level_up_code_swap (model) and
       sar_level_start (logic_bench) in the channel's configuration, and
       amp_layout_cascode_drain and amp_unit_gate (LVS) in the amplifier's;
       ``.ci/run`` took 24 min 37 s on 8 cores in a clean clone, of which
       the channel's rows 998 s and its fault check 465 s
   * - DR11
     - 10/1 and 20/1 input devices give 6.2 kOhm and a 10 MHz input pole
     - minor
     - wide input devices near weak inversion, 0.45 pF at the column
     - ``ac`` at tt: 5.9 kOhm at 1 MHz, above the 4.5 kOhm planned, yet
       the bandwidth is 7.63 MHz at ss_hot

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - the offset row read while cal is high leaves out the dark source,
       whose 0.5 % sigma alone gives 0.2 uA sigma at the output in a read
     - serious
     - offset_ua is read after done, with cal low and exactly 5 uA sunk
       from the column; the dark source is sized for about 0.2 % sigma
     - ``cal`` in the 30-sample run at tt (worst -0.535 uA) and at every
       corner without mismatch (row offset_corners); the same run gives the
       dark source 5.017 uA mean and 0.28 % sigma, short of the 0.2 %
       suggested (doc/notes/dark_source-matching.md)
   * - R2
     - the amplifier rows hold only on schematic transistors, while the
       drawn arrays add capacitance to out and to the gate lines
     - serious
     - a configuration of kind analog for the drawn amplifier, with DRC,
       LVS and the dc, ac, settle and startup benches on its extraction
     - ``signoff run signoff/amp.toml`` (DRC, LVS, extraction, row
       amp_bandwidth) and every channel bench on the extracted amplifier
   * - R3
     - a start held high until done launches a second calibration during
       the first row read
     - serious
     - calibration begins only on a rising edge of start, and done stays
       high until the next one
     - ``sar`` at every corner holds start high 2.3 us past done (row
       sar_restart); the logic bench holds it 68 cycles past done (case
       start_held, row logic_bench), and the fault sar_level_start must
       fail that row

Corners, mismatch and the drawn amplifier
-----------------------------------------

The figures below come from ``signoff run signoff/channel.toml`` on the
extracted amplifier unless another run is named. The reading of the work
that follows the first cut found the same faults as C12 (device probes),
C4 (the pixel's own drift), C2 (the swing counted with the DAC's range)
and C5 (sigma against bandwidth), and a model row that a wrong model could
meet, which came with the model (M1 below).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - column window: at ss_cold the column rests at 1.563 V, MNI has -14 mV
       of margin at +5 uA and the input branch carries 4.23 uA against the
       replica's 5.00 uA; at sf_cold 3.13 uA and -63 mV, because a resistor
       sets vgp and nothing ties the column to its window
     - serious
     - replica common node held by a follower at a point of the window
       taken from P and N mirror-diode replicas with their cascodes; vgp
       drained by a weak-inversion sink; the resistor goes
     - rows startup (late reference too), window_phase_margin and
       amp_output_resistance at every corner; ``margins`` (``--schematic``)
       prints the smallest VDS minus Vdsat at -5, 0 and +5 uA;
       doc/notes/column-window.md
   * - C2
     - output cascodes at ss_hot lose 136 mV (P) and 78 mV (N) of
       saturation at the swing ends, linearity 0.655 %
     - serious
     - 39/1 and 18/1 cascodes, gate lines from diodes at four times the
       unit's density with the unit's length, so they track Vdsat; swing
       budgeted at 24.1 kOhm x 8.24 x 5 uA plus the 0.6 uA residue
     - rows linearity (also at codes 24 and 40), dac_output_resistance; the
       output resistance budget of 5 MOhm is missed at the swing ends and
       listed (doc/notes/amp-output-resistance.md)
   * - C3
     - slow tails: replica lines behind 2 pF with a high impedance (310 to
       416 ns), DAC cascode lines self-biased through 170 kOhm, the disabled
       comparator's floating tail
     - serious
     - replica lines held by the replica diodes and a 20 uA follower; array
       cascode lines at 20 uA with 1 pF bypass and the input side on its own
       lines; DAC cascode lines from their own diode stacks; preamplifier
       nodes held in read mode
     - rows settling, settle_residual, channel, channel_residual,
       dac_step_error, comparator_read_input; doc/notes/settling-tails.md,
       trim_dac-cascode-lines.md, comparator-read-mode.md
   * - C4
     - settling read against the mean of a 1 us plateau's last 100 ns; the
       channel judged against a pixel that leaks at 125 C
     - serious
     - steps judged against settled operating points from a dc sweep, 4 us
       plateaus, residual printed; the channel target follows 8 times the
       sensed pixel change, rows held 3 us
     - rows settle_residual and channel_residual; tests/measure.test
       (56 cases)
   * - C5
     - offset before trim of 1.33 uA sigma against a range of about
       3 sigma
     - serious
     - units at 1.25 times the area, sized to the extracted bandwidth at
       ss_hot; the sigma is a stretch row and the trade is recorded
     - row offset_before_sigma (stretch); doc/notes/mirror-sizing.md
   * - C6
     - offset after calibration leans negative (mean -0.18 uA), the dark
       source's +0.34 % sits outside the loop
     - serious
     - half-LSB sink on the comparator's input while calibrating; dark
       source and its reference as stacks of two 17/20 devices at low gm/Id;
       the +0.34 % was the bench reference's 100 MOhm, and the dark source
       now follows its reference within 0.02 %
     - rows offset, offset_corners, trim_residue_low, trim_residue_high;
       ``cal_devices`` (``--schematic``) prints the dark level per sample;
       doc/notes/trim_dac-residue.md, dark_source-matching.md
   * - C7
     - dac_dnl without samples sees no mismatch
     - serious
     - 30 samples; each step divided by the magnitude of the LSB, so a step
       of the wrong sign reads above 1 LSB
     - row dac_dnl with 30 samples; doc/notes/trim_dac-mismatch.md
   * - C8
     - the sar bench ran on a B-source comparator and an ideal offset
       current
     - serious
     - the comparator cell with its bias, enable from level_up, and the
       offset as a bench voltage behind 1 MOhm
     - rows sar_cycles, sar_restart, sar_reset
   * - C9
     - start held high through reset launches a calibration; reset
       released asynchronously
     - minor
     - start_seen resets high, two-flop reset synchroniser
     - row sar_reset; doc/notes/trim_sar-reset.md
   * - C10
     - compensation: no zero in the present placement, the note's N mirror
       numbers gave 110 kOhm where they give 82.5 kOhm, end capacitance
       left out
     - minor
     - both placements run at ss_hot and sf_cold; the present one kept
       (the paper's buys bandwidth but not settling, and raises the noise
       estimate from 14.6 to 18.8 nA rms); numbers corrected
     - rows bandwidth, peaking; doc/notes/compensation.md
   * - C11
     - start-up never began from zero reference current
     - minor
     - a second channel copy whose reference arrives 5 us after the supply
     - row startup at every corner (both copies)
   * - C12
     - device probes void every run once the amplifier is extracted
     - serious
     - rows read ports and labelled nets; input-branch current from the
       vddi pin; per-device figures in ``margins``, ``cal_devices`` and
       ``noise_devices``, which no row uses
     - every channel bench on the extracted amplifier
   * - C13
     - crossings not yet run
     - minor
     - ``make crossings``, run once outside CI
     - doc/notes/crossings.md

Review of the changed plan
--------------------------

The window follower, the cascode bias, the DAC's half LSB and the reset
changes were reviewed from the specification and the changed plan alone
before they were built. The review worked from the kit's model cards and
one operating-point check.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - CR1
     - at ss_hot out reaches 2.507 V; a 11/2.4 unit and a 13/1 cascode
       need 0.538 V at 8.1 uA, 45 mV more than the 0.493 V left, and the
       array's output resistance falls to 0.3 MOhm
     - serious
     - cascodes widened to 39/1 and 18/1 and their bias rebalanced; the
       margin that is left (25 to 35 mV per device) still keeps the output
       resistance under the 5 MOhm budget
     - rows linearity and amp_output_resistance (listed)
   * - CR2
     - input devices give 1/gm of 14.5 and 13.8 kOhm at ss_hot, 7.1 kOhm
       together, so the input pole is 9.2 MHz, not 14 MHz
     - serious
     - the bandwidth margin is taken from the extracted amplifier, and the
       mirror area is sized to it
     - rows bandwidth and amp_bandwidth; doc/notes/mirror-sizing.md
   * - CR3
     - a permanent half-LSB source in the DAC is absorbed by the search
       and does not centre the residue
     - minor
     - the half LSB is sunk from the comparator's input only while
       calibrating
     - rows trim_residue_low and trim_residue_high
   * - CR4
     - without the 2 pF capacitors the replica lines and the follower put
       16 to 21 nA rms on the input
     - minor
     - the 2 pF capacitors stay, now on low-impedance lines, and the
       follower runs on 20 uA
     - stretch row noise; doc/notes/column-window.md

Model, logic and flow
---------------------

The reading of the work that follows the first cut also found a model row
that a wrong model could meet. The figures come from ``signoff run
signoff/channel.toml`` on the extracted amplifier.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - without mismatch the transistors' code is 30 to 32 at every
       corner, so a model that always returns 31, or one whose LSB is
       50 % off, meets plus or minus 1 code
     - serious
     - the model bench calibrates the transistors and the model at five
       row currents from -0.4 to +0.4 uA, whose codes span 3 to 57, and
       takes the worst difference
     - row model at every corner (0 codes); the model's LSB 10 % high or
       low moves its code by 2 or 3 (doc/notes/model.md); the fault
       level_up_code_swap must fail the row

The channel as one column of an array
-------------------------------------

The plan's step 4 (the bias bank shared by 64 columns, supply rejection,
damping at the swing ends and over-range) was reviewed from the
specification and the changed plan alone (AR1 to AR5), and the work on the
channel of step 3 was read and run before it was built (R1 to R7). The
figures come from ``signoff run signoff/channel.toml`` on the extracted
amplifier unless a row names a note; what is still open stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - AR1
     - one channel with a bank of its own: 50 + 10 + 5 + 0.1 uA of column
       and up to 150 uA of bank give 215 uA against the 170 uA row
     - serious
     - the bank is held to 100 uA at tt with 64 columns attached; the
       column keeps 50 uA of amplifier, 10 uA of cascode gates, 3 uA of
       rebuilt biases and 3 uA of DAC without dumped halves
     - rows supply and supply_column; the supply bench prints the bank,
       the column and the column's share apart (doc/notes/bank.md)
   * - AR2
     - 10 mV at 1 MHz on vdd: the N input device's p-well on its deep
       n-well carries about 45 fF of junction from col to vdd, which the
       schematic lacks
     - serious
     - the deep n-well stays on vdd, because its current opposes the
       output-side ripple; the psrr bench adds the part of the kit's
       junction that the extraction does not carry
     - rows psrr_100k and psrr_1m (psrr_1m open);
       doc/notes/supply-rejection.md
   * - AR3
     - 64 columns stepping together move 2.9 mA through the rails; a gate
       voltage sent from the bank carries the drop into the dark source
       of a quiet column, 0.2 uA per millivolt
     - serious
     - every gate whose source sits on a rail is rebuilt in the column
       from a 1 uA current of the bank; only col-referred lines (repm)
       and the dark source's cascode gate go out as voltages
     - array bench with the rails along 64 columns at a 60 um pitch and
       60 stand-in columns of kit devices, rows array_settle and
       crosstalk; the fault bank_output_length on supply_column
   * - AR4
     - the bank's 10 kHz window filter needs about 60 us from a
       discharged capacitor, beyond the start-up row's 10 us
     - serious
     - a transmission gate bypasses the filter's resistor until a timer
       on the bank's reference crosses an inverter 10 to 30 us after the
       reference is up
     - row startup at every corner, with the reference on time and 5 us
       late (doc/notes/bank-startup.md)
   * - AR5
     - one column's pd turning off the shared bank
     - serious
     - the modes are not built yet; the bank has no column-side control,
       and a column's own nodes are the only place a later pd may act
     - listed for the modes step
   * - R1
     - 98 uA of the first cut's 150.2 uA made gate voltages; 20 uA array
       cascode lines bought settling, 2.6 uA ones lost it (548 ns)
     - serious
     - cascode lines at 5 uA each with small bypass capacitors; the rest
       moved into the bank
     - rows settling and supply_column; doc/notes/column-cascode-lines.md
   * - R2
     - 10 mV on vdd gave 112 nA at 100 kHz and 1,133 nA at 1 MHz on the
       load; with the filter, 117 nA at 1 MHz stayed, most of it from the
       output side
     - serious
     - split by small-signal runs: RP's and RF's bodies and the P input
       node's capacitance to quiet nodes, out's capacitance to vdd, and
       the dark-source gate's tracking; RF over an n-well on vdd and a
       70 fF cancellation capacitor from vdd to col
     - rows psrr_100k, psrr_1m (open); doc/notes/supply-rejection.md,
       doc/notes/bank-supply-rejection.md
   * - R3
     - the ac bench ran at zero input only; the step to +5 uA overshot
       8.4 % at ss_cold (zeta about 0.59)
     - serious
     - RP and RN set for zeta of at least 0.71 at the swing-end current
       from the units' measured gm and capacitances, drawn as the strips
       they are; the ac bench runs at -5, 0 and +5 uA
     - rows peaking (three points) and overshoot (open at ss_cold after
       the bank, doc/notes/bandwidth-bank.md); doc/notes/compensation.md
   * - R4
     - after 1 us at +10 uA the step to -5 uA took 300.2 ns at ss_hot
     - serious
     - the column's jump kicks vgn and vgp through the input devices;
       a drawn out-to-vgp comb of 5.6 fF returns that charge
     - row overrange at every corner; doc/notes/compensation.md
   * - R5
     - noise 15.09 nA against the 15 nA stretch row, with the window
       stack and the replica sink among the contributors
     - minor
     - the window point is filtered in the bank and the sink's gate is
       decoupled by 2 pF in the column
     - stretch row noise at tt
   * - R6
     - the start-up figure was read at one time step, where the input
       branch flips by 0.08 uA
     - minor
     - the figures are averages over the last microsecond, the late
       reference read 10 us after it arrives
     - row startup
   * - R7
     - the locked goals named the model bench's own figures, which a run
       does not list
     - minor
     - the lock now names the own rows' figures, and the two tool rows
       are gone
     - goals spec.model_fpn_before and spec.model_fpn_after
   * - R8
     - with 63 columns on repm the shared follower carries their summed
       replica source and sink difference (-0.25 to +0.49 uA a column)
     - serious
     - not closed: matched units met four corners but cost the settling
       row at ss_cold, and a follower in each column missed settling
     - row window_phase_margin_64 (open);
       doc/notes/window-follower-placement.md
   * - R9
     - calibrating at tt, comparator bias, strobe shifter and the dumped
       dark level draw 183 uA
     - serious
     - the dark level biases a 2.5 uA preamplifier, the latch runs on
       vlogic; the review's read-mode short and memory are fixed
     - row supply_cal; doc/notes/comparator-calibration-supply.md
