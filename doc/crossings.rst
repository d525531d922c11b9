Crossings
=========

The sign-off corners pair slow transistors with a low supply, cold and high passives, and fast transistors with a high supply, hot and low passives. The shortest bench of each block was also run once at the crossings of those ranges, outside CI, by ``benches/crossings.sh``. Each run is one ``signoff sim signoff/filter.toml BENCH`` command with the options below. ``benches/crossings.sh --schematic`` ran every block as a schematic (logs in ``build/crossings-schematic``), and ``benches/crossings.sh`` ran the amp extracted from its layout with the bias tree and the banks as schematics (logs in ``build/crossings``). Both runs were made on this revision of the design.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives
     - Options
   * - ss_cold_low
     - ss
     - 1.62
     - -40
     - high
     - ``--corner ss``
   * - ff_hot_low
     - ff
     - 1.62
     - 85
     - low
     - ``--corner ff --at vdd=1.62``
   * - ss_hot
     - ss
     - 1.62
     - 85
     - high
     - ``--corner ss --at temp=85``
   * - ff_cold_high
     - ff
     - 1.98
     - -40
     - low
     - ``--corner ff --at temp=-40``
   * - ss_lowrc
     - ss
     - 1.62
     - -40
     - low
     - ``--corner ss_lowrc``
   * - ff_highrc
     - ff
     - 1.98
     - 85
     - high
     - ``--corner ff_highrc``

Each crossing runs at the code that the 27 C trim chooses for its passives (0 high, 31 low). signoff sim exits non-zero wherever a row is judged outside its own corners (main_tt, the code rows), so the script prints the figures whatever the exit status. No block stopped working at any crossing, and no figure missed a limit.

Amp
---

``loop`` bench, return ratio of each amp in the closed filter. Margins are OTA1 / OTA2, the crossover is OTA1's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - DM margin (deg), schematic
     - DM gain margin (dB), schematic
     - CM margin (deg), schematic
     - Crossover (MHz), schematic
     - DM margin (deg), extracted
     - DM gain margin (dB), extracted
     - CM margin (deg), extracted
     - Crossover (MHz), extracted
   * - ss_cold_low
     - 80.7 / 75.8
     - 11.3 / 11.7
     - 77.0 / 75.0
     - 75
     - 80.3 / 75.3
     - 11.0 / 11.2
     - 71.7 / 69.7
     - 72
   * - ff_hot_low
     - 76.8 / 69.7
     - 11.2 / 11.6
     - 68.9 / 65.8
     - 76
     - 76.3 / 69.2
     - 10.9 / 11.1
     - 62.9 / 59.8
     - 72
   * - ss_hot
     - 81.5 / 76.4
     - 11.3 / 11.7
     - 75.2 / 73.1
     - 60
     - 81.1 / 75.9
     - 11.0 / 11.1
     - 69.9 / 67.7
     - 57
   * - ff_cold_high
     - 76.3 / 69.6
     - 11.4 / 12.1
     - 71.2 / 68.4
     - 101
     - 75.9 / 69.2
     - 11.1 / 11.5
     - 65.1 / 62.4
     - 96
   * - ss_lowrc
     - 75.9 / 69.1
     - 10.8 / 11.2
     - 70.2 / 67.2
     - 95
     - 75.4 / 68.5
     - 10.5 / 10.7
     - 64.6 / 61.8
     - 90
   * - ff_highrc
     - 81.0 / 75.8
     - 12.3 / 13.0
     - 75.8 / 73.7
     - 62
     - 80.6 / 75.4
     - 12.0 / 12.4
     - 70.1 / 68.0
     - 59

The extraction costs the common-mode loop 5 to 6 degrees and the differential loop less than one. The lowest common-mode margin, 59.8 degrees at ff_hot_low, leaves 14.8 degrees to the limit.

Banks and network
-----------------

``trim`` bench at 27 C, as its row runs it, so only process, supply and passives differ. The tester's pass window is -3.28 to -2.76 dB relative to 100 kHz.

.. list-table::
   :header-rows: 1

   * - Process, supply, passives
     - Options
     - Code
     - Relative gain (dB), schematic
     - Corner (MHz), schematic
     - Relative gain (dB), extracted
     - Corner (MHz), extracted
   * - ss, 1.62 V, high
     - ``--corner ss``
     - 0
     - -3.101
     - 1.9820
     - -3.094
     - 1.9834
   * - ff, 1.62 V, low
     - ``--corner ff --at vdd=1.62``
     - 31
     - -2.941
     - 2.0153
     - -2.934
     - 2.0168
   * - ff, 1.98 V, low
     - ``--corner ff``
     - 31
     - -2.927
     - 2.0184
     - -2.920
     - 2.0197
   * - ss, 1.62 V, low
     - ``--corner ss_lowrc``
     - 31
     - -2.807
     - 2.0452
     - -2.800
     - 2.0466
   * - ss, 1.98 V, low
     - ``--corner ss_lowrc --at vdd=1.98``
     - 31
     - -2.777
     - 2.0517
     - -2.770
     - 2.0531
   * - ff, 1.62 V, high
     - ``--corner ff_highrc --at vdd=1.62``
     - 0
     - -3.244
     - 1.9534
     - -3.238
     - 1.9548
   * - ff, 1.98 V, high
     - ``--corner ff_highrc``
     - 0
     - -3.241
     - 1.9538
     - -3.236
     - 1.9552

Slow transistors with low passives at 1.98 V are the tightest case. The trim passes there by 0.01 dB (2.0531 MHz against 2.06 MHz, extracted), because the bank's switches and the higher supply raise the corner with every bit on.

``response`` bench at the crossing's own temperature and the trim code. This is the part trimmed at 27 C and then run at the crossing, not a sign-off row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner (MHz), schematic
     - Corner (MHz), extracted
   * - ss_cold_low
     - 2.0384
     - 2.0398
   * - ff_hot_low
     - 1.9522
     - 1.9537
   * - ss_hot
     - 1.9152
     - 1.9165
   * - ff_cold_high
     - 2.0755
     - 2.0768
   * - ss_lowrc
     - 2.0901
     - 2.0915
   * - ff_highrc
     - 1.8882
     - 1.8895

Against the trim runs above, the trimmed corner moves by -3.1 to -3.4% from 27 to 85 C and by +2.2 to +2.8% from 27 to -40 C (extracted). The specification holds the corner at 27 C only, and the share of each block in this drift was not separated.

Bias and start-up
-----------------

``powerup`` (every node at 0 V, 1 us supply ramp), ``powerup_high`` (every node at vdd with the supply up) and ``powerup_late`` (``vcm`` and ``iref`` arriving 5 us after the supply, time counted from the start of their 1 us ramp). Each figure is the time until both common modes of both amps stay within 20 mV of ``vcm``. The idle supply current is read from the ``powerup`` transient.

.. list-table::
   :header-rows: 1

   * - Crossing
     - From 0 V (us), schematic
     - From vdd (us), schematic
     - Late references (us), schematic
     - From 0 V (us), extracted
     - From vdd (us), extracted
     - Late references (us), extracted
     - Supply current (mA), extracted
   * - ss_cold_low
     - 2.10
     - 1.22
     - 2.00
     - 2.13
     - 1.26
     - 2.02
     - 2.37
   * - ff_hot_low
     - 1.67
     - 0.71
     - 1.58
     - 1.71
     - 0.72
     - 1.61
     - 2.56
   * - ss_hot
     - 1.75
     - 0.90
     - 1.66
     - 1.78
     - 0.93
     - 1.69
     - 2.53
   * - ff_cold_high
     - 1.85
     - 1.15
     - 1.80
     - 1.89
     - 1.13
     - 1.83
     - 2.67
   * - ss_lowrc
     - 2.10
     - 1.03
     - 2.00
     - 2.13
     - 1.06
     - 2.02
     - 2.37
   * - ff_highrc
     - 1.60
     - 0.84
     - 1.55
     - 1.64
     - 0.84
     - 1.58
     - 2.77

Every case settles at every crossing, at most 2.13 us after the supply and 2.02 us after the late references.
