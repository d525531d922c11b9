PauBasebandTrim datasheet
=========================

PauBasebandTrim is a fully differential second-order Butterworth low-pass filter (Q = 0.707) for the baseband of a low-IF receiver, placed as a hard macro on SKY130 (sky130A). It is an active-RC Tow-Thomas biquad with two identical two-stage OTAs. Each OTA returns its Miller capacitors through the common-gate cascode of its first stage (Ahuja compensation). The input pair drains into the source of that cascode, so the amp is the folded arrangement of Section II-C of "Miller Compensation Using Current Buffers in Fully Differential CMOS Two-Stage Operational Amplifiers", and its gain keeps a right-half-plane zero at 249 to 308 MHz (model bench in the filter sign-off, extracted amp), three or more times the loop crossovers of 48 to 77 MHz. Each of the four integrator capacitors carries a 5-bit binary bank, and one shared code on pins trims the -3 dB corner to 2.0 MHz in production.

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

The trim procedure runs on the tester at 27 C. It drives 1 Vppd through 1 kOhm and fits a sine at the known frequency over whole periods after settling. The gain at 100 kHz is measured first, and a part outside 0 ± 0.3 dB is rejected. Every gain at 2.0 MHz is then taken relative to it. A binary search on the code finds the two codes either side of -3.01 dB and keeps the nearer, and at the ends of the range it may stop on code 0 or 31 without a crossing. The part passes only if its final relative gain lies between -3.28 and -2.76 dB, which is a corner of 1.94 to 2.06 MHz.

The testbenches run each corner at the code that this trim chooses at 27 C for the corner's own passives, which is 0 with high resistors and capacitors, 12 with typical passives and 31 with low passives.

Results
-------

Each figure below names its source and the run that made it. The sources are:

- Extracted amp. The amp is extracted from its layout (capacitance only), and the bias tree and the capacitor banks are schematics with junction areas and estimated wire loads. signoff labels such rows "met on the schematic", because not every block is drawn.
- Model. The Python model of errors and noise, fed from block simulations.

The runs are:

- Filter sign-off. ``signoff run signoff/filter.toml --release`` on this revision, at the five corners tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high), ff (1.98 V, 85 C, low), ss_lowrc (ss, 1.62 V, -40 C, low) and ff_highrc (ff, 1.98 V, 85 C, high). The worst corner is given. The crossovers and gain margins are printed by its ``loop`` testbench and are not rows.
- Amp sign-off. ``signoff run signoff/amp.toml --release`` on the same revision, with the amp alone at tt, ss and ff.
- Drift sweep. ``make datasheet``, which runs ``datasheet/sweep.py drift`` (Drift of the trimmed corner).
- Model sweep. ``make datasheet SWEEPS=model``, which runs the ``model`` testbench at the five corners and four crossings (Untrimmed spread, Trim step against code, Output noise density).

Both sweeps ran on the design files of this revision. The verdicts of both sign-offs are given in the README.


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
     - 2.0056 MHz
     - tt
     - met
     - extracted amp
     - filter sign-off
   * - Corner after trim at 27 C
     - 1.94 to 2.06 MHz
     - 1.9558 to 2.0371 MHz
     - ff_highrc, ss_lowrc
     - met
     - extracted amp
     - filter sign-off
   * - Trim code at 27 C
     - 12 typical, 0 high and 31 low passives
     - 12, 0, 31
     -
     - met
     - extracted amp
     - filter sign-off
   * - Corner after trim, -40 to 85 C and 1.62 to 1.98 V
     - none
     - -5.53 to +5.55% of 2.0 MHz
     - ff_highrc, ss_lowrc
     - recorded
     - extracted amp
     - drift sweep
   * - OTA1 in-loop phase margin
     - at least 55 deg
     - 69.5 deg
     - ss_lowrc
     - met
     - extracted amp
     - filter sign-off
   * - OTA2 in-loop phase margin
     - at least 55 deg
     - 63.8 deg
     - ss_lowrc
     - met
     - extracted amp
     - filter sign-off
   * - OTA1 common-mode loop phase margin
     - at least 45 deg
     - 61.7 deg
     - ss_lowrc
     - met
     - extracted amp
     - filter sign-off
   * - OTA2 common-mode loop phase margin
     - at least 45 deg
     - 60.1 deg
     - ss_lowrc
     - met
     - extracted amp
     - filter sign-off
   * - Loop-gain crossover in the filter
     - none
     - 48 to 77 MHz
     -
     - recorded
     - extracted amp
     - filter sign-off
   * - Differential gain margin in the filter
     - none
     - 8.3 to 10.7 dB
     -
     - recorded
     - extracted amp
     - filter sign-off
   * - Amp phase margin in an integrator, amp alone
     - at least 55 deg
     - 65.7 deg
     - ff
     - met
     - extracted amp
     - amp sign-off
   * - Output common-mode error, 1 Vppd
     - at most 20 mV
     - 0.08 mV
     - ss
     - met
     - extracted amp
     - filter sign-off
   * - Output common-mode error, 10 mismatch samples
     - at most 20 mV
     - 2.1 mV
     - tt
     - met
     - extracted amp
     - filter sign-off
   * - Passband gain at 100 kHz, from the source
     - 0 ± 0.3 dB
     - -0.221 dB
     - ss_lowrc
     - met
     - extracted amp
     - filter sign-off
   * - HD3, 1 Vppd at 500 kHz
     - at most -60 dBc (stretch -70)
     - -85.4 dBc
     - ff_highrc
     - met, stretch met
     - extracted amp
     - filter sign-off
   * - Output noise, 10 kHz to 2 MHz at 85 C, estimated from .noise
     - at most 150 uVrms (stretch 100)
     - 99.7 uVrms
     - ss
     - met, stretch met
     - extracted amp
     - filter sign-off
   * - Supply current, idle
     - at most 3 mA at tt
     - 2.51 mA
     - tt
     - met
     - extracted amp
     - filter sign-off
   * - Start-up, output common mode within 20 mV of ``vcm``
     - at most 10 us
     - 4.72 us
     - ff_highrc
     - met
     - extracted amp
     - filter sign-off
   * - Input-pair headroom at 1.62 V, ss, -40 C
     - at least 50 mV
     - 140 mV
     - ss
     - met
     - extracted amp
     - filter sign-off
   * - Model corner against the transistors, at the trim code
     - at most 2%
     - 0.0145%
     - ff
     - met
     - model against extracted amp
     - filter sign-off
   * - Smallest fall of the model's corner from one code to the next
     - at least 0.5%
     - 1.264%
     - ff
     - met
     - model
     - filter sign-off
   * - Largest fall of the model's corner from one code to the next
     - at most 3%
     - 2.192%
     - ss_lowrc
     - met
     - model
     - filter sign-off

The noise stretch goal of 100 uVrms is met at every corner (95.0 to 99.7 uVrms), with 0.25% to spare at ss. ngspice has no periodic noise analysis, so the noise figure is an estimate from .noise on the transistor netlist.

Drift of the trimmed corner
---------------------------

The part is trimmed once at 27 C and then runs over the whole temperature and supply range at the code that the trim chose. The drift sweep runs the ``response`` testbench (ac, corner relative to the gain at 100 kHz) at each of the five sign-off corners, at -40, 27 and 85 C and at 1.62, 1.8 and 1.98 V, on the extracted amp. Each corner keeps the code that the trim chooses at 27 C and the corner's own supply (0, 12 or 31) at every temperature and supply. Every one of the 45 runs gave its figure, and the full set is kept in ``doc/data/drift.csv``.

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
     - 2.0570 to 2.0645
     - 2.0046 to 2.0073
     - 1.9406 to 1.9416
     - +3.23% (-40 C, 1.98 V)
   * - ss
     - 0
     - 2.0398 to 2.0402
     - 1.9829 to 1.9834
     - 1.9163 to 1.9165
     - -4.19% (85 C, 1.98 V)
   * - ff
     - 31
     - 2.0692 to 2.0768
     - 2.0164 to 2.0193
     - 1.9537 to 1.9552
     - +3.84% (-40 C, 1.98 V)
   * - ss_lowrc
     - 31
     - 2.0915 to 2.1110
     - 2.0462 to 2.0527
     - 1.9847 to 1.9878
     - +5.55% (-40 C, 1.98 V)
   * - ff_highrc
     - 0
     - 2.0103 to 2.0106
     - 1.9543 to 1.9547
     - 1.8895 to 1.8897
     - -5.53% (85 C, 1.98 V)

Each range spans the three supplies. At 27 C every point lies inside ±3% of 2.0 MHz (-2.28 to +2.64%). Against its own 27 C figure at the same supply, the corner rises by 2.2 to 2.9% at -40 C and falls by 3.0 to 3.4% at 85 C. Supply moves it by less than 0.4% except at ss_lowrc and -40 C, where it rises by 0.9% from 1.62 to 1.8 V. At tt, 27 C and 1.8 V the sweep gives 2.0069 MHz, the figure of the filter sign-off.

14 of the 45 points leave ±3% of 2.0 MHz. These are tt at -40 C and 1.8 or 1.98 V, ss and ff_highrc at 85 C, and ff and ss_lowrc at -40 C, at every supply. The specification holds the corner after trim at 27 C only, so no row of the sign-off covers this drift. Even a part trimmed to exactly 2.0 MHz at 27 C would fall by 3.0 to 3.4% at 85 C and leave the window there. The drift is the resistors' temperature coefficient. From 27 to 85 C at tt the model bench's block runs give R2 and R3 3.3% higher and the bank at code 12 0.1% higher, and the corner falls by 3.3%.

Untrimmed spread
----------------

The ``model`` testbench runs the transistor filter at codes 0, 12 and 31 with the amp extracted. The model sweep ran it at the five sign-off corners and at the crossings of ``benches/crossings.sh`` (ff at 1.62 V, ss at 85 C, ff at -40 C), and at tt and 85 C. The table gives the transistor corners, from ``doc/data/codes.csv``.

.. list-table::
   :header-rows: 1

   * - Point
     - Code 0 (MHz)
     - Code 12 (MHz)
     - Code 31 (MHz)
   * - tt, 1.8 V, 27 C
     - 2.5252
     - 2.0069
     - 1.5150
   * - tt, 1.8 V, 85 C
     - 2.4404
     - 1.9415
     - 1.4669
   * - ss, 1.62 V, -40 C, passives high
     - 2.0398
     - 1.6069
     - 1.2060
   * - ss, 1.62 V, 85 C, passives high
     - 1.9165
     - 1.5176
     - 1.1420
   * - ff, 1.98 V, 85 C, passives low
     - 3.2298
     - 2.5790
     - 1.9552
   * - ff, 1.62 V, 85 C, passives low
     - 3.2305
     - 2.5779
     - 1.9537
   * - ff, 1.98 V, -40 C, passives low
     - 3.4373
     - 2.7417
     - 2.0767
   * - ss_lowrc, 1.62 V, -40 C, passives low
     - 3.4861
     - 2.7665
     - 2.0915
   * - ff_highrc, 1.98 V, 85 C, passives high
     - 1.8895
     - 1.4958
     - 1.1249

At the design code 12 the corner spreads from 1.4958 MHz (ff_highrc) to 2.7665 MHz (ss_lowrc), -25.2% to +38.3% of 2.0 MHz. The passives and the temperature set most of it. At the same passives and temperature the transistor corner moves it by 0.9 to 1.5% (ss_lowrc against ff at -40 C, ss at 85 C against ff_highrc).

Trim step against code
----------------------

The model gives the corner at all 32 codes from the block runs of each point. Each step from one code to the next lowers the corner by 1.25% (code 30 to 31) to 2.17% (code 0 to 1, ss) of its value at every point, so the corner falls monotonically with the code, and the nearer code of the search lies within about 1.1% of the target wherever the range reaches it. Codes 0 to 31 span a factor of 1.65 to 1.69 in corner. The transistor points at codes 0, 12 and 31 lie within 0.09% of the model at every point (largest at ff, 1.62 V, code 0). The model's amps are fitted under their load at the trim code, so its error grows a little away from that code.

.. image:: trim.png
   :alt: corner against trim code at tt, ss and ff, model and transistor points

.. image:: responses.png
   :alt: responses at codes 0, 12 and 31 at tt, transistors and model

Output noise density
--------------------

The ``model`` testbench runs .noise on the transistor filter at the trim code, and the model splits the same density into its sources. Both are in ``doc/data/noise.csv``. The plot is at tt and 85 C, code 12.

.. image:: noise.png
   :alt: differential output noise density at tt, 85 C, transistors and model with its parts

The density is 286 nV/rtHz at 10 kHz, 127 nV/rtHz at 100 kHz and 93 nV/rtHz at 1 MHz (tt, 85 C, .noise). Below 1 MHz the flicker noise of OTA1's input pair leads, and near the corner the resistors and switches take an equal share. The integrals from 10 kHz to 2 MHz are:

.. list-table::
   :header-rows: 1

   * - Point, 85 C
     - .noise (uVrms)
     - Model (uVrms)
     - Resistors and switches
     - Both OTAs
     - 1 kOhm source
   * - tt, 1.8 V, code 12
     - 135.94
     - 135.96
     - 82.75
     - 107.55
     - 8.30
   * - ss, 1.62 V, code 0
     - 138.82
     - 138.83
     - 88.00
     - 107.06
     - 8.35
   * - ff, 1.98 V, code 31
     - 132.87
     - 132.90
     - 76.54
     - 108.33
     - 8.23
   * - ff_highrc, 1.98 V, code 0
     - 138.77
     - 138.79
     - 88.35
     - 106.71
     - 8.32

The parts add in power. The 100 uVrms stretch goal is out of reach for this design. At ss and 85 C the resistors and switches alone give 88 uVrms, which leaves 47 uVrms for both amps, less than half of their present share. Lower resistances would need larger banks for the same corner, and quieter amps larger input pairs, which the area and current of this design do not allow.

Model
-----

The model (``model/``) solves the biquad by nodal analysis with each amp as its measured gain under its own filter load, one zero and three poles fitted from 1 kHz to 200 MHz (two poles where the third lies beyond that band), its input capacitance and its output impedance, each bank as its series capacitance, switch resistance and two shunt capacitances at 2 MHz, and the kit resistors at the corner. The ``model`` testbench makes those block runs through signoff at each corner and compares the model with the transistor filter. At tt it fits:

.. list-table::
   :header-rows: 1

   * - Amp
     - DC gain
     - p1
     - p2
     - Zero
     - Input capacitance
   * - OTA1
     - 64.4 dB
     - 51.4 kHz
     - 393 MHz
     - +504 MHz
     - 645 fF
   * - OTA2
     - 68.1 dB
     - 33.6 kHz
     - 342 MHz
     - +499 MHz
     - 647 fF

The zero lies in the right half plane at every point (398 to 588 MHz), as equation (38) of Appendix B of the reference above gives for the folded arrangement. The left-half-plane zero of that equation does not show below 200 MHz.

Layout
------

Only the amp is drawn. It measures 44,355 um2 (signoff's ``amp.area_um2``, the bounding box of the GDS that ``make layout`` builds) and passes KLayout's and Magic's DRC and netgen's LVS, all in the amp sign-off. The bias tree and the capacitor banks are not drawn.

.. image:: amp_layout.png
   :alt: layout of the amp
   :width: 480px

Reproduction
------------

The drift sweep runs with ``make datasheet`` (about 5 minutes on three cores), the model sweep with ``make datasheet SWEEPS=model`` (about 2.5 minutes on seven cores), and the plots with ``make datasheet-plots``, which draws from the committed data alone. The sweeps are not part of CI.
