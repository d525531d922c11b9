Design review
=============

The plan of the filter was read against the specification before any circuit was drawn, and each fault below was shown by a worked case. The table keeps the failing case, its severity, the fix now in the design, and the bench or run that covers it. Status is the state of the transistor netlist as last signed off.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 28 18 14

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With the cascode carrying only the pair current (gm7 about gm1), the OTA gain levels off near 1.2 above the zero gm7/(CB+Cc). With a feedback factor of about 0.9 the loop gain never falls below 0 dB ahead of the complex pair p2, p3, and the in-loop margin is 24 to 47 degrees.
     - serious
     - The PMOS load and cascode carry four times the pair current, an NMOS sink at node A returns the excess, and gm7 is at least 4 gm1. The rule is beta gm1 (Cc+CB)/(gm7 Cc) at most 0.3.
     - ``loop`` bench, rows ota1_margin, ota2_margin, ota1_cm_margin, ota2_cm_margin, with gain margins printed
     - Margins met on the schematic at tt, ss and ff: DM 62.9 to 77.3 degrees, CM 59.0 to 75.1 degrees, DM gain margins 7.9 to 9.1 dB, crossovers 96 to 101 MHz. The rule itself is missed: gm7 reaches 2.4 to 2.5 gm1 and the ratio is about 0.45 (see the design failures).
   * - R2
     - A1's return ratio, with A1's output cut, sees the positive loop through A2, R3 and Rq, so T1 is negative at DC while T2 is positive. A margin read by unwrapping from DC is 180 degrees off for A1.
     - moderate
     - The margin is 180 degrees plus the wrapped phase at the last 0 dB crossing. The ``loop`` bench checks the sign of each return ratio at DC and prints no margin when it is wrong. A closed-loop cross-check of OTA1 is recorded below.
     - ``loop`` bench, closed-loop cross-check
     - Met. T1 is negative and T2 positive at DC at every corner (loop bench). The closed-loop step at OTA1's output pins (``stepcheck`` bench, tt, schematic) rises in 3.4 ns with no overshoot, as a loop with more than 70 degrees of margin should.
   * - R3
     - Power-up with every node at 0 V, or with the outputs low, can hold both input pairs off while the fixed PMOS load holds node A high and the outputs at 10 to 20 mV. The operating point behind the ac benches then has two solutions.
     - serious
     - The node-A sink is larger than the fixed half of the PMOS load, so with both pairs off node A is pulled low and the outputs rise. Every bench that starts from an operating point prints no figure unless both output common modes lie within 20 mV of vcm.
     - ``powerup`` bench, row startup, and the dc state check in every deck
     - Met on the schematic: both output common modes settle within 1.5 to 2.1 us at tt, ss and ff. The starts from every node at vdd and with vcm and iref late are not run yet.
   * - R4
     - At the fast corner code 31 leaves the corner at 2.013 to 2.019 MHz, so a search that demands a crossing of -3.01 dB rejects every good fast part. A dead filter runs to code 0 like a good slow part.
     - moderate
     - The procedure measures 100 kHz first and rejects the part outside 0 +/- 0.3 dB, takes every 2 MHz gain relative to it, keeps the nearer code either side of -3.01 dB or the end code, and accepts only -3.28 to -2.76 dB.
     - trim tests (stop at 31 at -2.95 dB passes, dead filter fails, stop at 0 at -3.4 dB fails), row trimmed_corner
     - Met. The trim tests pass, and the trim bench chooses code 0 at ss (2.0005 MHz), 13 at tt (1.9917 MHz) and 31 at ff (2.0381 MHz), schematic.
   * - C1
     - Benches that name no trim code run every corner at the typical code 12. At slow passives the filter then sits near 1.59 MHz although the trimmed part ships at code 0 near 2.0 MHz, so a third harmonic from the input is attenuated by 2.6 dB instead of 1.2 dB and the resistor noise to 2 MHz reads about 5% low. A part at -59 dBc reads -60.4 dBc and passes.
     - moderate
     - Every deck runs at the code that the 27 C trim chooses for the same passives. The code is read from the passives corner in the deck's model parameters (benches/code.spice).
     - ``hd3``, ``noise``, ``tone``, ``loop`` and ``headroom`` benches at each corner, row trimmed_corner for the codes
     - Fixed. The codes in benches/code.spice (0, 13, 31) are the ones that the trim bench chooses at 27 C for the same passives.
