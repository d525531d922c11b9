Crossings
=========

The sign-off corners pair slow transistors with a low supply, cold and high passives, and fast transistors with a high supply, hot and low passives. The shortest bench of each block was also run once at the crossings of those ranges, outside CI, by ``benches/crossings.sh``. Each run is one ``signoff sim signoff/filter.toml BENCH`` command with the options below. The tables give the run of revision 34172c2 (not rerun since: the filter's circuit is the same, and later changes shortened its tone and hd3 benches and the trim's captures and moved its decks to the KLU solver, which moved no sign-off figure by more than 0.03 dB), with every leaf extracted and the resistor units 5.73 um wide (logs in ``build/crossings``), and the trim and response tables the run of the previous revision, with 1.41 um units, beside it. The schematic run (``benches/crossings.sh --schematic``) was not repeated for the quieter design.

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

``loop`` bench, return ratio of each amp in the closed filter, every leaf extracted. Margins are OTA1 / OTA2, the crossover is OTA1's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - DM margin (deg)
     - DM gain margin (dB)
     - CM margin (deg)
     - Crossover (MHz)
   * - ss_cold_low
     - 76.1 / 71.9
     - 9.4 / 9.3
     - 68.7 / 68.0
     - 59
   * - ff_hot_low
     - 70.5 / 64.6
     - 9.3 / 9.2
     - 61.8 / 60.0
     - 58
   * - ss_hot
     - 77.3 / 72.8
     - 9.7 / 9.6
     - 68.0 / 67.1
     - 45
   * - ff_cold_high
     - 69.1 / 63.4
     - 8.9 / 9.4
     - 64.1 / 62.5
     - 80
   * - ss_lowrc
     - 69.2 / 63.6
     - 8.6 / 8.5
     - 61.4 / 59.9
     - 75
   * - ff_highrc
     - 75.8 / 70.8
     - 10.6 / 10.5
     - 70.0 / 69.0
     - 47

The lowest DM margin, 63.4 degrees at ff_cold_high, leaves 8.4 degrees to the limit, and the lowest CM margin, 59.9 degrees at ss_lowrc, leaves 14.9 degrees. Against the previous revision the margins moved by 0.5 degrees or less. These runs of the loop bench predate the top's wire loads of ``spice/wiring.spice``, which cost up to 0.3 degrees at ss_lowrc (``signoff sim signoff/filter.toml loop --corner ss_lowrc``).

Banks and network
-----------------

``trim`` bench at 27 C, as its row runs it, so only process, supply and passives differ. The tester's pass window is -3.28 to -2.76 dB relative to 100 kHz.

.. list-table::
   :header-rows: 1

   * - Process, supply, passives
     - Options
     - Code
     - Relative gain (dB), 1.41 um units
     - Corner (MHz), 1.41 um units
     - Relative gain (dB), revision 34172c2
     - Corner (MHz), revision 34172c2
   * - ss, 1.62 V, high
     - ``--corner ss``
     - 0
     - -3.010
     - 2.0008
     - -3.054
     - 1.9920
   * - ff, 1.62 V, low
     - ``--corner ff --at vdd=1.62``
     - 31
     - -3.066
     - 1.9889
     - -2.966
     - 2.0096
   * - ff, 1.98 V, low
     - ``--corner ff``
     - 31
     - -3.053
     - 1.9915
     - -2.953
     - 2.0123
   * - ss, 1.62 V, low
     - ``--corner ss_lowrc``
     - 31
     - -2.936
     - 2.0159
     - -2.948
     - 2.0134
   * - ss, 1.98 V, low
     - ``--corner ss_lowrc --at vdd=1.98``
     - 31
     - -2.906
     - 2.0224
     - -2.918
     - 2.0198
   * - ff, 1.62 V, high
     - ``--corner ff_highrc --at vdd=1.62``
     - 0
     - -3.146
     - 1.9739
     - -3.072
     - 1.9883
   * - ff, 1.98 V, high
     - ``--corner ff_highrc``
     - 0
     - -3.145
     - 1.9739
     - -3.072
     - 1.9883

Slow transistors with low passives at 1.98 V end 1.95% below 2.06 MHz, and fast transistors with high passives 2.49% above 1.94 MHz, against 1.83% and 1.75% with the 1.41 um units. Against the previous revision the trimmed corners moved by -0.4 to +1.0%, and the codes are unchanged. The causes of the shift at each point were not separated.

``response`` bench at the crossing's own temperature and the trim code. This is the part trimmed at 27 C and then run at the crossing, not a sign-off row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner (MHz), 1.41 um units
     - Corner (MHz), revision 34172c2
   * - ss_cold_low
     - 2.0476
     - 2.0458
   * - ff_hot_low
     - 1.9374
     - 1.9498
   * - ss_hot
     - 1.9435
     - 1.9275
   * - ff_cold_high
     - 2.0372
     - 2.0659
   * - ss_lowrc
     - 2.0492
     - 2.0540
   * - ff_highrc
     - 1.9178
     - 1.9244

Against the trim runs above, the trimmed corner moves by -3.0 to -3.2% from 27 to 85 C and by +2.0 to +2.7% from 27 to -40 C in revision 34172c2 (the drift sweep of the datasheet gives the same). The specification holds the corner at 27 C only, and the share of each block in this drift was not separated.

Bias and start-up
-----------------

``powerup`` (every node at 0 V, 1 us supply ramp), ``powerup_high`` (every node at vdd with the supply up) and ``powerup_late`` (``vcm`` and ``iref`` arriving 5 us after the supply, time counted from the start of their 1 us ramp). Each figure is the time until both common modes of both amps stay within 20 mV of ``vcm``. The idle supply current is read from the ``powerup`` transient.

.. list-table::
   :header-rows: 1

   * - Crossing
     - From 0 V (us)
     - From vdd (us)
     - Late references (us)
     - Supply current (mA)
   * - ss_cold_low
     - 3.50
     - 2.25
     - 3.28
     - 2.27
   * - ff_hot_low
     - 3.12
     - 1.00
     - 2.98
     - 2.49
   * - ss_hot
     - 3.33
     - 1.06
     - 3.19
     - 2.46
   * - ff_cold_high
     - 4.73
     - 1.18
     - 4.46
     - 2.55
   * - ss_lowrc
     - 3.37
     - 2.13
     - 3.16
     - 2.28
   * - ff_highrc
     - 4.90
     - 0.95
     - 4.78
     - 2.67

Every case settles at every crossing, at most 4.90 us after the supply and 4.78 us after the late references. Against the previous revision these times moved by 0.2 us or less. Against the design before the quieter amp they about doubled, because the long fixed loads and sinks put more gate area on ``vbp`` and ``vsink``.
