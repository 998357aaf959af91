Design review
=============

The plan was reviewed before design work by readers who had only the
specification, the plan and the locked limits, and a second reading of the
plan followed. Each finding below names its failing case, its severity, the
fix that the design carries, and the run that covers it. Every figure below comes from
the schematic netlists, in ``signoff run signoff/channel.toml`` unless
another run is named. What is still open stands in ``signoff/pending``.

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
       level_up_delay); one run by hand at fs, 1.6 V logic, 3.6 V and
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
     - faults aim at the ``dc`` bench, the logic bench and LVS
     - the single fault (amp_unit_gate) aims at the gain row; the whole
       sign-off took 4 min 7 s on 8 cores in a clean clone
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
     - not built yet; listed in ``signoff/pending``
   * - R3
     - a start held high until done launches a second calibration during
       the first row read
     - serious
     - calibration begins only on a rising edge of start, and done stays
       high until the next one
     - ``sar`` at every corner holds start high 2.3 us past done (row
       sar_restart); the logic bench case is not built yet and is listed
