Design review
=============

The plan was reviewed before design work by readers who had only the
specification, the plan and the locked limits, and a second reading of the
plan followed. Each finding below names its failing case, its severity, the
fix that the design carries, and the run that covers it. Runs are named by
bench and corner as ``signoff sim signoff/channel.toml BENCH --corner tt``;
a run marked *corners* is still to come and stands in ``signoff/pending``.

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
     - ``dc`` at tt prints both gate lines, the column voltage and the
       smallest VDS minus Vdsat; ``startup`` at tt; ss_cold and ff_cold
       are *corners*
   * - DR2
     - 30 mismatch samples with 10/1 and 20/1 mirror units give 2.2 uA
       sigma before trim, past the DAC's range in one sample of 30
     - serious
     - mirror units near gm/Id of 8 /V, about 26 um2 (P) and 12 um2 (N)
     - ``cal`` with 30 samples prints offset_before_ua and each half's
       mirror ratio per sample; ``ac`` at ss_hot on the same sizes is
       *corners*
   * - DR3
     - StrongARM kickback of 12 to 40 fC dips out by 20 to 67 mV and the
       SAR settles 1 to 3 uA off
     - serious
     - preamplifier of 5 V devices ahead of the StrongARM, biased only
       during calibration
     - ``comparator`` at tt (trip point in 0.25 mV steps, kickback on out
       through 20 kOhm); ``cal`` at tt against the static code sweep of
       ``dac``; ss_cold is *corners*
   * - DR4
     - ss_hot at +5 uA: 24.1 kOhm load, out spans 0.51 to 2.49 V, array
       cascodes leave saturation
     - serious
     - 0.5 V per array and cascode at 65 uA and 125 C, cascode bias that
       tracks Vdsat, the same for the DAC
     - ``dc`` prints the smallest VDS minus Vdsat at -5, 0 and +5 uA;
       ``dac`` prints the output resistance over vmid plus or minus 1 V;
       ss_hot is *corners*
   * - DR5
     - simple mirrors: diode at VGS, units near 0.25 V, the N ratio loses
       3.5 to 4.3 % to channel-length modulation
     - serious
     - wide-swing cascode mirrors on the input side too, compensation
       resistor between input node and gate line
     - ``dc`` prints the VDS of the diode and of one unit in each half;
       ``cal`` prints offset_before_ua
   * - DR6
     - level_up at 1.6 V logic against 3.6 V, -40 C, fs skew does not flip
     - serious
     - pull-downs with 1.5 times the strength needed at that point
     - ``shifters`` at tt; the fs crossing run is *corners*
   * - DR7
     - MSB strobe 100 to 200 ns after the full-scale step that cal makes
     - minor
     - trim_sar waits three clocks before the first trial, 17 cycles in all
     - ``sar`` and ``cal`` at tt print the strobe times and out minus vmid
       at each strobe
   * - DR8
     - a fully-on nfet_g5v0d10v5 gets negative thermal noise, the estimate
       left out the arrays and the dark source
     - minor
     - noiseless bench source at the column, PMOS switches on in read mode,
       contributions listed
     - ``noise`` at tt prints in_rms_na and each device group's part
   * - DR9
     - the whole-channel error allowance added to 5.2 % against 5 %
     - minor
     - the whole-channel rows judge settling to 0.1 % after real row
       changes; the measure fails below half of 8 times the input step
     - ``channel`` at tt; the settling measure's tests (dead and inverted
       channel cases)
   * - DR10
     - a fault on a row with mismatch samples reruns 34 times
     - minor
     - faults aim at the ``dc`` bench, the logic bench and LVS
     - the run times in ``build/signoff/channel/report.json``
   * - DR11
     - 10/1 and 20/1 input devices give 6.2 kOhm and a 10 MHz input pole
     - minor
     - wide input devices near weak inversion, 0.45 pF at the column
     - ``ac`` at tt prints the input impedance at 1 MHz; ss_hot is
       *corners*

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
     - ``cal`` at tt and in the 30-sample run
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
     - ``sar`` at tt holds start high past done; the logic bench case is
       not built yet and is listed
