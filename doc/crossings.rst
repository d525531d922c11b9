Crossings
=========

The sign-off corners pair slow transistors with a low supply, cold and high passives, and fast transistors with a high supply, hot and low passives. The shortest bench of each block was also run once at the crossings of those ranges, outside CI, by ``benches/crossings.sh``. Each run is one ``signoff sim signoff/filter.toml BENCH`` command with the options below. ``benches/crossings.sh`` ran twice on the quieter design: first with the amp alone extracted from its layout and the bias tree, the banks and the resistors as schematics, then with every leaf extracted (logs of the second run in ``build/crossings``). The schematic run (``benches/crossings.sh --schematic``) was not repeated for the quieter design. The tables give the run with the amp alone drawn, and the trim and response tables the run with every leaf drawn beside it.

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

``loop`` bench, return ratio of each amp in the closed filter, amp extracted. Margins are OTA1 / OTA2, the crossover is OTA1's.

.. list-table::
   :header-rows: 1

   * - Crossing
     - DM margin (deg)
     - DM gain margin (dB)
     - CM margin (deg)
     - Crossover (MHz)
   * - ss_cold_low
     - 76.2 / 72.0
     - 9.1 / 9.6
     - 68.9 / 68.1
     - 60
   * - ff_hot_low
     - 71.0 / 65.0
     - 9.1 / 9.0
     - 62.0 / 60.1
     - 59
   * - ss_hot
     - 77.7 / 73.3
     - 9.5 / 9.8
     - 68.2 / 67.2
     - 46
   * - ff_cold_high
     - 69.4 / 63.6
     - 9.0 / 9.2
     - 64.4 / 62.7
     - 81
   * - ss_lowrc
     - 69.5 / 63.8
     - 8.4 / 8.3
     - 61.7 / 60.1
     - 76
   * - ff_highrc
     - 76.6 / 71.9
     - 10.5 / 10.7
     - 70.1 / 69.1
     - 48

With every leaf extracted the margins moved by 0.14 degrees or less, the gain margins by 0.41 dB or less and the crossovers by 0.25 MHz or less. The lowest DM margin, 63.6 degrees at ff_cold_high, leaves 8.6 degrees to the limit, and the lowest CM margin, 60.1 degrees at ff_hot_low and ss_lowrc, leaves 15.1 degrees. The gain margins of 8.3 to 10.7 dB lie about 2 dB below those of the previous design, because of the wider input pair on node B.

Banks and network
-----------------

``trim`` bench at 27 C, as its row runs it, so only process, supply and passives differ. The tester's pass window is -3.28 to -2.76 dB relative to 100 kHz.

.. list-table::
   :header-rows: 1

   * - Process, supply, passives
     - Options
     - Code
     - Relative gain (dB), amp drawn
     - Corner (MHz), amp drawn
     - Relative gain (dB), every leaf drawn
     - Corner (MHz), every leaf drawn
   * - ss, 1.62 V, high
     - ``--corner ss``
     - 0
     - -3.099
     - 1.9830
     - -3.010
     - 2.0008
   * - ff, 1.62 V, low
     - ``--corner ff --at vdd=1.62``
     - 31
     - -2.969
     - 2.0090
     - -3.066
     - 1.9889
   * - ff, 1.98 V, low
     - ``--corner ff``
     - 31
     - -2.957
     - 2.0115
     - -3.053
     - 1.9915
   * - ss, 1.62 V, low
     - ``--corner ss_lowrc``
     - 31
     - -2.838
     - 2.0371
     - -2.936
     - 2.0159
   * - ss, 1.98 V, low
     - ``--corner ss_lowrc --at vdd=1.98``
     - 31
     - -2.811
     - 2.0432
     - -2.906
     - 2.0224
   * - ff, 1.62 V, high
     - ``--corner ff_highrc --at vdd=1.62``
     - 0
     - -3.239
     - 1.9557
     - -3.146
     - 1.9739
   * - ff, 1.98 V, high
     - ``--corner ff_highrc``
     - 0
     - -3.238
     - 1.9558
     - -3.145
     - 1.9739

With the amp alone drawn the two ends of the range kept the same room. Slow transistors with low passives at 1.98 V ended 0.82% below 2.06 MHz, and fast transistors with high passives 0.81% above 1.94 MHz, against 0.40% and 0.78% before the network was raised by 0.42% (Design failures, Trim centring at half the impedance). With every leaf drawn they end 1.83% and 1.75% inside, because the drawn bank's fixed plates were trimmed to hold its capacitance at code 12 and the resistors' contact heads narrow their spread over the corners (design review L1 and L4). The codes are unchanged.

``response`` bench at the crossing's own temperature and the trim code. This is the part trimmed at 27 C and then run at the crossing, not a sign-off row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner (MHz), amp drawn
     - Corner (MHz), every leaf drawn
   * - ss_cold_low
     - 2.0382
     - 2.0476
   * - ff_hot_low
     - 1.9472
     - 1.9374
   * - ss_hot
     - 1.9169
     - 1.9435
   * - ff_cold_high
     - 2.0669
     - 2.0372
   * - ss_lowrc
     - 2.0809
     - 2.0492
   * - ff_highrc
     - 1.8908
     - 1.9178

Against the trim runs above, the trimmed corner moves by -3.1 to -3.3% from 27 to 85 C and by +2.2 to +2.8% from 27 to -40 C with the amp alone drawn, and by -2.6 to -2.9% and +1.7 to +2.3% with every leaf drawn. The resistors' contact heads carry no temperature coefficient in the kit's model, and the drawn row has more of them. The specification holds the corner at 27 C only, and the share of each block in this drift was not separated.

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
     - 3.47
     - 2.21
     - 3.25
     - 2.28
   * - ff_hot_low
     - 3.10
     - 1.01
     - 2.96
     - 2.49
   * - ss_hot
     - 3.31
     - 1.06
     - 3.17
     - 2.46
   * - ff_cold_high
     - 4.59
     - 1.17
     - 4.30
     - 2.55
   * - ss_lowrc
     - 3.35
     - 2.08
     - 3.13
     - 2.28
   * - ff_highrc
     - 4.72
     - 0.96
     - 4.58
     - 2.67

Every case settles at every crossing, at most 4.72 us after the supply and 4.58 us after the late references. With every leaf drawn these times moved by less than 0.01 us and the supply current by less than 0.001 mA. Against the previous design these times about doubled, because the long fixed loads and sinks put more gate area on ``vbp`` and ``vsink``.
