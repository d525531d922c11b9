PauBasebandTrim datasheet
=========================

PauBasebandTrim is a fully differential second-order Butterworth low-pass filter (Q = 0.707) for the baseband of a low-IF receiver, placed as a hard macro on SKY130 (sky130A). It is an active-RC Tow-Thomas biquad with two identical two-stage OTAs. Each OTA returns its Miller capacitors through the common-gate cascode of its first stage (Ahuja compensation). The input pair drains into the source of that cascode, so the amp is the folded arrangement of Section II-C of "Miller Compensation Using Current Buffers in Fully Differential CMOS Two-Stage Operational Amplifiers", and its gain keeps a right-half-plane zero at 243 to 307 MHz (model bench in the filter sign-off, every leaf extracted), three or more times the loop crossovers of 47 to 76 MHz. Each of the four integrator capacitors carries a 5-bit binary bank, and one shared code on pins trims the -3 dB corner to 2.0 MHz in production.

::

    inp ─R1─┬──────────────┐            ┌─R2─┬──────────────┐
    (1 kΩ   │  C1 bank, Rq │            │    │  C2 bank     │
     source)│  ┌──┴──┐     │            │    │  ┌──┴──┐     │
            └──┤ A1  ├─────┴── o1 ───────┘    └──┤ A2  ├─────┴── out (2 pF)
               └──┬──┘  (lossy integrator)       └──┬──┘  (integrator)
                  │   ◄──────────── R3, wires crossed ─────────────┘
      amp = OTA + CMFB + Cc        bias: iref ─► ib1, ib2        d[4:0] ─► 4 banks

A1 with Rq forms the lossy integrator and A2 the lossless integrator, and R3 closes the loop with its wires crossed. The 1 kOhm source resistance in each input leg is part of R1. Each amp contains its own common-mode feedback amplifier, which holds its output common mode at ``vcm``, and the bias tree mirrors ``iref`` into one current for each amp.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Note
   * - inp, inn
     - in
     - 0.90 V ± 0.25 V
     - driven through 1 kOhm per leg, which is part of R1
   * - outp, outn
     - out
     - 0.90 V ± 0.25 V
     - 2 pF to ground on each
   * - vcm
     - in
     - 0.90 V
     - common-mode target, drives gates only
   * - iref
     - in
     - 10 uA into the pin
     - reference current, sunk by an NMOS diode
   * - d4..d0
     - in
     - CMOS
     - trim code, static, d4 is the MSB, more code is a lower corner
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     -

The macro is 508 by 607.45 um. Positions are in the layout's coordinates, x from -254 to 254 um and y from -14 to 593.45 um. Every pin is a metal5 strip that ends on the macro's edge, as in ``build/lef/filter.lef``:

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Centre on the edge (um)
     - Width (um)
   * - inp
     - west
     - -254, 308.5
     - 1.6
   * - inn
     - east
     - 254, 308.5
     - 1.6
   * - outn
     - west
     - -254, 529.45
     - 1.6
   * - outp
     - east
     - 254, 529.45
     - 1.6
   * - d4, d3, d2, d1, d0
     - west
     - -254, 275.725 to 288.525 in steps of 3.2
     - 1.6
   * - vcm
     - east
     - 254, 259.725
     - 1.6
   * - iref
     - east
     - 254, 298.725
     - 1.6
   * - vdd
     - north
     - 0, 593.45, a strap along the whole edge
     - 4.0
   * - vss
     - south
     - 0, -14, a strap along the whole edge
     - 4.0

Operating conditions
--------------------

Every figure in this datasheet was simulated under these conditions.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply (vdd to vss)
     - 1.62 to 1.98 V, 1.8 V typical
   * - Temperature
     - -40 to 85 C, 27 C typical
   * - Reference current into ``iref``
     - 10 uA
   * - Common-mode reference ``vcm``
     - 0.90 V
   * - Source resistance
     - 1 kOhm in each input leg
   * - Signal
     - 1 Vppd differential
   * - Load
     - 2 pF from each output to ground

Trim
----

The code on d4..d0 is binary, with d4 as the MSB. Each bank holds a fixed 75% of its capacitor and switches in 1, 2, 4, 8 and 16 units of 161.3 fF, so the banks span ±25% of their nominal values. More code gives more capacitance and a lower corner. The code is static, and it must be held on the pins for as long as the filter runs, because the macro has no storage for it.

The macro contains no logic. The code is static on pins and the search runs on the tester, so the macro has no logic testbench, reset test or digital flow.

The trim procedure runs on the tester at 27 C. It drives 1 Vppd through 1 kOhm and fits a sine at the known frequency over whole periods after settling. The gain at 100 kHz is measured first, and a part outside 0 ± 0.3 dB is rejected. Every gain at 2.0 MHz is then taken relative to it. The first 2.0 MHz capture is at the design code 12, and its gain predicts the code from the corner of a Butterworth response with that gain and the step per code. Captures at the predicted code and its neighbours find the two codes either side of -3.01 dB and keep the nearer, and at the ends of the range the search may stop on code 0 or 31 without a crossing. The part passes only if its final relative gain lies between -3.28 and -2.76 dB, which is a corner of 1.94 to 2.06 MHz. A part takes one capture at 100 kHz, settled 3 us and fitted over one period, and two at 2.0 MHz, each settled 2 us and fitted over two periods (trim bench at all five corners, sign-off run of this revision).

The testbenches run each corner at the code that this trim chooses at 27 C for the corner's own passives, which is 0 with high resistors and capacitors, 12 with typical passives and 31 with low passives.

Results
-------

Each figure below names its source and the run that made it. The sources are:

- Extracted leaves. The amp, the capacitor banks, the resistors and the bias tree are each extracted from their layouts (capacitance only). The levels above them are schematics. The loop bench adds the capacitance that the drawn top puts on the nets between the leaves.
- Flat-extracted macro. The whole macro, drawn and extracted flat, in ``signoff/macro.toml``: the corner and the trimmed corner at tt, the peaking, the passband gain, the common-mode error and the noise (README, Results). ``make macro-trim`` runs the trim on it at the other four corners, which ended at 1.9869 to 2.0124 MHz with the codes of the map.
- Extracted amp. The amp alone, extracted, in its own sign-off.
- Model. The Python model of errors and noise, fed from block simulations.

The runs are:

- Filter sign-off. ``signoff run signoff/filter.toml`` in ``.ci/run`` on a clean clone of this revision, at the five corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high), ff (1.98 V, 85 C, low), ss_lowrc (ss, 1.62 V, -40 C, low) and ff_highrc (ff, 1.98 V, 85 C, high). The worst corner is given. The crossovers and gain margins are printed by its ``loop`` testbench and are not rows.
- Amp sign-off. ``signoff run signoff/amp.toml`` in the same run, with the amp alone at tt, ss and ff.
- Drift sweep. ``make datasheet``, which runs ``datasheet/sweep.py drift`` (Drift of the trimmed corner), with every leaf extracted.
- Model sweep. ``make datasheet SWEEPS=model``, which runs the ``model`` testbench at the five corners and four crossings (Untrimmed spread, Trim step against code, Output noise density).

Both sweeps were run on revision 34172c2 and not again. The filter's circuit is the same in this revision. Since then its tone and hd3 testbenches were shortened, every deck but the noise decks moved to the KLU solver, and the trim search's captures were shortened; in the sign-off run these changes moved no figure of the filter by more than 0.03 dB (HD3 at ff_highrc, -92.58 against -92.60 dBc).

The verdicts of every sign-off are given in the README.


.. list-table::
   :header-rows: 1
   :widths: 26 14 14 10 12 12 12

   * - Figure
     - Limit
     - Worst
     - Where
     - Status
     - Source
     - Run
   * - Corner at the design code 12, typical
     - 1.94 to 2.06 MHz
     - 2.0067 MHz
     - tt
     - met
     - extracted leaves
     - filter sign-off
   * - Corner after trim at 27 C
     - 1.94 to 2.06 MHz
     - 1.9883 to 2.0134 MHz
     - ff_highrc, ss_lowrc
     - met
     - extracted leaves
     - filter sign-off
   * - Trim code at 27 C
     - 12 typical, 0 high and 31 low passives
     - 12, 0, 31
     -
     - met
     - extracted leaves
     - filter sign-off
   * - Corner after trim, -40 to 85 C and 1.62 to 1.98 V
     - none
     - -3.78 to +3.68% of 2.0 MHz
     - ff_highrc, ss_lowrc
     - recorded
     - extracted leaves
     - drift sweep
   * - OTA1 in-loop phase margin
     - at least 55 deg
     - 69.0 deg
     - ss_lowrc
     - met
     - extracted leaves
     - filter sign-off
   * - OTA2 in-loop phase margin
     - at least 55 deg
     - 63.3 deg
     - ss_lowrc
     - met
     - extracted leaves
     - filter sign-off
   * - OTA1 common-mode loop phase margin
     - at least 45 deg
     - 61.1 deg
     - ss_lowrc
     - met
     - extracted leaves
     - filter sign-off
   * - OTA2 common-mode loop phase margin
     - at least 45 deg
     - 59.6 deg
     - ss_lowrc
     - met
     - extracted leaves
     - filter sign-off
   * - Loop-gain crossover in the filter
     - none
     - 47 to 76 MHz
     -
     - recorded
     - extracted leaves
     - filter sign-off
   * - Differential gain margin in the filter
     - none
     - 8.6 to 10.7 dB
     -
     - recorded
     - extracted leaves
     - filter sign-off
   * - Amp phase margin in an integrator, amp alone
     - at least 55 deg
     - 65.4 deg
     - ff
     - met
     - extracted amp
     - amp sign-off
   * - Output common-mode error, 1 Vppd
     - at most 20 mV
     - 0.09 mV
     - ss
     - met
     - extracted leaves
     - filter sign-off
   * - Output common-mode error, 10 mismatch samples
     - at most 20 mV
     - 2.6 mV
     - tt
     - met
     - extracted leaves
     - filter sign-off
   * - Passband gain at 100 kHz, from the source
     - 0 ± 0.3 dB
     - -0.210 dB
     - ss_lowrc
     - met
     - extracted leaves
     - filter sign-off
   * - HD3, 1 Vppd at 500 kHz
     - at most -60 dBc (stretch -70)
     - -92.6 dBc
     - ff_highrc
     - met, stretch met
     - extracted leaves
     - filter sign-off
   * - Output noise, 10 kHz to 2 MHz at 85 C, estimated from .noise
     - at most 150 uVrms (stretch 100)
     - 99.2 uVrms
     - ss
     - met, stretch met
     - extracted leaves
     - filter sign-off
   * - Supply current, idle
     - at most 3 mA at tt
     - 2.51 mA
     - tt
     - met
     - extracted leaves
     - filter sign-off
   * - Start-up, output common mode within 20 mV of ``vcm``
     - at most 10 us
     - 4.90 us
     - ff_highrc
     - met
     - extracted leaves
     - filter sign-off
   * - Input-pair headroom at 1.62 V, ss, -40 C
     - at least 50 mV
     - 140 mV
     - ss
     - met
     - extracted leaves
     - filter sign-off
   * - Model corner against the transistors, at the trim code
     - at most 2%
     - 0.474%
     - ss
     - met
     - model against extracted leaves
     - filter sign-off
   * - Smallest fall of the model's corner from one code to the next
     - at least 0.5%
     - 1.201%
     - ss_lowrc
     - met
     - model
     - filter sign-off
   * - Largest fall of the model's corner from one code to the next
     - at most 3%
     - 2.522%
     - ss_lowrc
     - met
     - model
     - filter sign-off

The noise stretch goal of 100 uVrms is met at every corner (93.8 to 99.2 uVrms), with 0.8% to spare at ss. ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise on the transistor netlist.

Drift of the trimmed corner
---------------------------

The part is trimmed once at 27 C and then runs over the whole temperature and supply range at the code that the trim chose. The drift sweep runs the ``response`` testbench (ac, corner relative to the gain at 100 kHz) at each of the five sign-off corners, at -40, 27 and 85 C and at 1.62, 1.8 and 1.98 V, with every leaf extracted. Each corner keeps the code that the trim chooses at 27 C and the corner's own supply (0, 12 or 31) at every temperature and supply. Every one of the 45 runs gave its figure, and the full set is kept in ``doc/data/drift.csv``.

.. image:: drift.png
   :alt: corner error against temperature, one line per corner and supply

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - -40 C (MHz)
     - 27 C (MHz)
     - 85 C (MHz)
     - Worst error
   * - tt
     - 12
     - 2.0537 to 2.0612
     - 2.0044 to 2.0069
     - 1.9433 to 1.9441
     - +3.06% (-40 C, 1.98 V)
   * - ss
     - 0
     - 2.0458 to 2.0459
     - 1.9914 to 1.9917
     - 1.9271 to 1.9275
     - -3.65% (85 C, 1.98 V)
   * - ff
     - 31
     - 2.0585 to 2.0659
     - 2.0092 to 2.0118
     - 1.9498 to 1.9510
     - +3.30% (-40 C, 1.98 V)
   * - ss_lowrc
     - 31
     - 2.0540 to 2.0735
     - 2.0129 to 2.0193
     - 1.9554 to 1.9583
     - +3.68% (-40 C, 1.98 V)
   * - ff_highrc
     - 0
     - 2.0417 to 2.0418
     - 1.9877
     - 1.9244 to 1.9248
     - -3.78% (85 C, 1.98 V)

Each range spans the three supplies. At 27 C every point lies inside ±3% of 2.0 MHz (-0.62 to +0.96%). Against its own 27 C figure at the same supply, the corner rises by 2.0 to 2.7% at -40 C and falls by 2.9 to 3.2% at 85 C. Supply moves it by less than 0.4% except at ss_lowrc and -40 C, where it rises by 0.9% from 1.62 to 1.98 V. At tt, 27 C and 1.8 V the sweep gives 2.0067 MHz, the figure of the ``response`` testbench at that point.

12 of the 45 points leave ±3% of 2.0 MHz. These are tt, ff and ss_lowrc at -40 C and 1.8 or 1.98 V, and ss and ff_highrc at 85 C at every supply. The specification holds the corner after trim at 27 C only, so no row of the sign-off covers this drift. Even a part trimmed to exactly 2.0 MHz at 27 C would fall by 2.9 to 3.2% at 85 C and leave the window there. The drift is the resistors' temperature coefficient, which the trim at one temperature cannot follow (design review M2).

Untrimmed spread
----------------

The ``model`` testbench runs the transistor filter at codes 0, 12 and 31 with every leaf extracted. The model sweep ran it at the five sign-off corners and at the crossings of ``benches/crossings.sh`` (ff at 1.62 V, ss at 85 C, ff at -40 C), and at tt and 85 C. The table gives the transistor corners, from ``doc/data/codes.csv``.

.. list-table::
   :header-rows: 1

   * - Point
     - Code 0 (MHz)
     - Code 12 (MHz)
     - Code 31 (MHz)
     - Code 0, 1.41 um units
     - Code 12, 1.41 um units
     - Code 31, 1.41 um units
   * - tt, 1.8 V, 27 C
     - 2.5499
     - 2.0067
     - 1.5083
     - 2.5426
     - 2.0026
     - 1.5063
   * - tt, 1.8 V, 85 C
     - 2.4678
     - 1.9441
     - 1.4625
     - 2.4705
     - 1.9478
     - 1.4664
   * - ss, 1.62 V, -40 C, passives high
     - 2.0458
     - 1.5996
     - 1.1978
     - 2.0476
     - 1.6022
     - 1.2007
   * - ss, 1.62 V, 85 C, passives high
     - 1.9275
     - 1.5150
     - 1.1373
     - 1.9434
     - 1.5288
     - 1.1486
   * - ff, 1.98 V, 85 C, passives low
     - 3.2842
     - 2.5898
     - 1.9510
     - 3.2583
     - 2.5715
     - 1.9386
   * - ff, 1.62 V, 85 C, passives low
     - 3.2855
     - 2.5891
     - 1.9497
     - 3.2596
     - 2.5708
     - 1.9373
   * - ff, 1.98 V, -40 C, passives low
     - 3.4840
     - 2.7445
     - 2.0659
     - 3.4303
     - 2.7043
     - 2.0372
   * - ss_lowrc, 1.62 V, -40 C, passives low
     - 3.4896
     - 2.7336
     - 2.0540
     - 3.4763
     - 2.7252
     - 2.0492
   * - ff_highrc, 1.98 V, 85 C, passives high
     - 1.9244
     - 1.5122
     - 1.1342
     - 1.9177
     - 1.5083
     - 1.1322

At the design code 12 the corner spreads from 1.5122 MHz (ff_highrc) to 2.7445 MHz (ff at -40 C), -24.4% to +37.2% of 2.0 MHz, with every leaf extracted. The passives and the temperature set most of it. The resistor units of 5.73 um carry a smaller share of contact heads than the 1.41 um units of the previous revision (the last three columns, from the model sweep of that revision), and the heads move less than the body over the corners and the temperature, so the spread grew, most at -40 C.

Trim step against code
----------------------

The model gives the corner at all 32 codes from the block runs of each point. Each step from one code to the next lowers the corner by 1.20% (code 30 to 31, ss_lowrc) to 2.52% (code 3 to 4, ss_lowrc) of its value at every point, so the corner falls monotonically with the code, and the nearer code of the search lies within about 1.3% of the target wherever the range reaches it. Codes 0 to 31 span a factor of 1.683 to 1.705 in corner. The transistor points at codes 0, 12 and 31 lie within 0.47% of the model at every point (largest at ss, code 0), against 0.10% with the resistor units of 1.41 um. The model carries the resistors' values but not their capacitance to the substrate, which is about fifteen times larger at 5.73 um.

.. image:: trim.png
   :alt: corner against trim code at tt, ss and ff, model and transistor points

.. image:: responses.png
   :alt: responses at codes 0, 12 and 31 at tt, transistors and model

Output noise density
--------------------

The ``model`` testbench runs .noise on the transistor filter at the trim code, and the model splits the same density into its sources. Both are in ``doc/data/noise.csv``. The plot is at tt and 85 C, code 12.

.. image:: noise.png
   :alt: differential output noise density at tt, 85 C, transistors and model with its parts

The density is 166 nV/rtHz at 10 kHz, 83 nV/rtHz at 100 kHz and 68 nV/rtHz at 1 MHz (tt, 85 C, .noise, every leaf extracted). Below 1 MHz the flicker noise of OTA1 leads, and near the corner the resistors and OTA1 take equal shares. The integrals from 10 kHz to 2 MHz are:

.. list-table::
   :header-rows: 1

   * - Point, 85 C
     - .noise (uVrms)
     - Model (uVrms)
     - Resistors and switches
     - Both OTAs
     - 1 kOhm source
   * - tt, 1.8 V, code 12
     - 96.54
     - 96.37
     - 58.54
     - 76.10
     - 8.34
   * - ss, 1.62 V, code 0
     - 99.17
     - 98.93
     - 62.57
     - 76.16
     - 8.46
   * - ff, 1.98 V, code 31
     - 93.82
     - 93.71
     - 53.88
     - 76.24
     - 8.17
   * - ff_highrc, 1.98 V, code 0
     - 98.56
     - 98.34
     - 62.62
     - 75.36
     - 8.45

The parts add in power. The stretch goal of 100 uVrms is met at every point, by 0.8% at ss. These integrals are from the model sweep with every leaf extracted.

``make noise-split`` splits the same .noise run by device group, with the amp as its schematic so that its devices keep their names. At 85 C it gives (uVrms, flicker part in brackets):

.. list-table::
   :header-rows: 1

   * - Group
     - tt, code 12
     - ss, code 0
     - ff, code 31
     - ss_lowrc, code 31
     - ff_highrc, code 0
   * - OTA1 input pair
     - 44.2 (28.6)
     - 44.6 (28.7)
     - 43.7 (28.5)
     - 44.2 (28.4)
     - 44.1 (28.8)
   * - OTA1 fixed loads
     - 30.5 (9.2)
     - 30.6 (8.9)
     - 30.4 (9.4)
     - 30.3 (8.8)
     - 30.7 (9.5)
   * - OTA1 steered loads
     - 31.7 (19.9)
     - 31.6 (19.5)
     - 31.8 (20.4)
     - 31.3 (19.3)
     - 32.0 (20.5)
   * - OTA1 node-A sinks
     - 26.5 (8.3)
     - 25.5 (7.7)
     - 27.8 (9.2)
     - 29.2 (9.7)
     - 24.2 (7.2)
   * - OTA1, all
     - 67.8
     - 67.7
     - 67.9
     - 68.6
     - 67.1
   * - OTA2, all
     - 34.7
     - 34.8
     - 34.7
     - 35.1
     - 34.4
   * - R1, Rq, R2, R3 and switches
     - 58.7
     - 62.7
     - 54.0
     - 54.0
     - 62.8
   * - 1 kOhm source
     - 8.4
     - 8.5
     - 8.2
     - 8.2
     - 8.5
   * - Total
     - 96.5
     - 99.0
     - 93.8
     - 94.5
     - 98.5

The network lies within 0.3% of the model's resistor share at tt. Against the previous design (138.8 uVrms at ss) the network impedance was halved, which took the resistors from 88.0 to 62.4 uVrms at ss, and OTA1's loads, pair and sinks were lengthened or widened, which took both OTAs from 107.1 to 77.4 uVrms. Four attempts are recorded in Design failures (Output noise towards the stretch row). The sink resistors of 1.27 kOhm (design review L6) took OTA1's sinks from 28.2 to 25.5 uVrms at ss. The noise split comes from the schematics of this revision (``make noise-split`` at each corner), and the integrals above from the extracted leaves.

Model
-----

The model (``model/``) solves the biquad by nodal analysis with each amp as its measured gain under its own filter load, one zero and three poles fitted from 1 kHz to 200 MHz (two poles where the third lies beyond that band), its input capacitance and its output impedance, each bank as its series capacitance, switch resistance and two shunt capacitances at 2 MHz, and the kit resistors at the corner. The ``model`` testbench makes those block runs through signoff at each corner and compares the model with the transistor filter. At tt, 27 C it fits (filter sign-off):

.. list-table::
   :header-rows: 1

   * - Amp
     - DC gain
     - p1
     - p2
     - Zero
     - Input capacitance
   * - OTA1
     - 66.7 dB
     - 32.5 kHz
     - 263 MHz
     - +287 MHz
     - 1506 fF
   * - OTA2
     - 72.2 dB
     - 17.5 kHz
     - 241 MHz
     - +285 MHz
     - 1509 fF

The zero lies in the right half plane at every corner of the filter sign-off (243 to 307 MHz), as equation (38) of Appendix B of the reference above gives for the folded arrangement. The left-half-plane zero of that equation does not show below 200 MHz.

Layout
------

Every leaf of the filter is drawn by its own Magic script from the kit's device generators and signed off alone, with KLayout's and Magic's DRC, netgen's LVS and one row on the block. ``layout/filter.tcl`` places the leaves and wires the macro, which ``signoff/macro.toml`` checks whole (DRC, LVS against the schematic hierarchy, and its LEF abstract) and simulates extracted flat. Areas are signoff's ``CELL.area_um2``, the bounding box of the GDS that ``make layout`` builds. The macro covers 308,585 um2.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Instances
     - Area (um2)
     - Arrangement
     - Own row
   * - amp
     - 2
     - 44,355
     - input pair ABBA, loads and sinks mirrored about the centre line, two Cc plates on each side over the cascodes
     - phase margin in an integrator, at least 55 deg
   * - capbank
     - 4
     - 21,612
     - 31 units and one inner dummy in an 8 by 4 array inside a ring of dummies, each bit point-symmetric about the centre, fixed plates below, switches in one deep n-well, inverters at the edge
     - capacitance at code 31 over code 0, at least 1.654
   * - resistors
     - 1
     - 12,824
     - 42 units of w = 5.73 um and two end dummies in one row, the p half interleaved so that every resistor's centroid falls on the middle of the half, the n half mirrored
     - Rq/R2, R3/R2 and R1/R3 over ten mismatch samples, at most 0.55%
   * - bias
     - 1
     - 1,257
     - NMOS and PMOS mirrors each in one common-centroid row of split halves with end dummies
     - each output against twice iref, within 5%

Each resistor is a chain of units of about 1.5 kOhm (R1 five of l = 25.24 um, Rq four of 25.29 um, R2 and R3 six of 23.76 um), and each value counts the contact heads of all its units. At tt the extracted block reads 7512.0, 6020.9, 8511.4 and 8511.4 Ohm against 7510, 6020, 8510 and 8510 Ohm. The units are 5.73 um wide because the kit's mismatch of the contact heads at 1.41 um gave ratio errors of up to 1.47% (design review L3). Over the ten samples the worst ratio error is 0.25% (``signoff/resistors.toml``).

The bank's array, top row first (D dummy, d the inner dummy, digits the bit):

::

    D D D D D D D D D D
    D 3 4 2 4 4 3 4 3 D
    D 4 3 4 d 1 4 2 4 D
    D 4 2 4 1 0 4 3 4 D
    D 3 4 3 4 4 2 4 3 D
    D D D D D D D D D D

The switch well's junction is left to Magic's extraction, which gives about 104 fF from sum to vdd in each bank, about a third of the kit's diode for this well (design review L2).

The macro stacks A1, its two banks, the resistor row, the other two banks and A2 from bottom to top, and the second loop is the first turned 180 degrees about the middle of the resistor row, so both loops see the same wiring. The two halves of each differential net run mirrored about the vertical centre line, and the summing nodes reach the banks' fixed plates on metal5 near that line, away from the outputs. The code lines come in on the west edge, cross the resistor row on metal5 and run down metal4 trunks on both sides to the four banks. The supplies are metal4 rails 4 um wide on both sides, joined by metal5 straps along the top and bottom edges, and every leaf reaches them on metal5. The bias tree sits east of the resistor row. Magic's antenna check with the kit's rules (``make antenna``) finds no violation on any net. The drawn top adds about 38 to 42 fF to each summing node, 75 to 80 fF to each output of A1 and 99 fF to each output of A2 (``signoff extract signoff/macro.toml filter`` less the leaves' own extractions).

.. image:: filter_layout.png
   :alt: layout of the macro with its pins
   :width: 480px

.. image:: amp_layout.png
   :alt: layout of the amp
   :width: 480px

.. image:: capbank_layout.png
   :alt: layout of the capacitor bank
   :width: 480px

.. image:: resistors_layout.png
   :alt: layout of the integrator resistors
   :width: 480px

.. image:: bias_layout.png
   :alt: layout of the bias tree
   :width: 320px

Reproduction
------------

The drift sweep runs with ``make datasheet`` (about 13 minutes on two cores), the model sweep with ``make datasheet SWEEPS=model`` (about 11 minutes on two cores, both with every leaf drawn and while the crossing runs shared the machine), and the plots with ``make datasheet-plots``, which draws from the committed data alone. The sweeps are not part of CI.
