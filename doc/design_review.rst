Design review
=============

The plan of the filter was read against the specification before any circuit was drawn, and each fault below was shown by a worked case. The table keeps the failing case, its severity, the fix now in the design, and the bench or run that covers it. Cases R1 to R4 come from the plan, C1 from the first runs of the benches, D1 to D6 from a review of the first cut on transistors, E1 from the first run on the extracted amp, and M1 and M2 from building the model and the datasheet. Status is the state of the design as last signed off (``signoff run signoff/filter.toml``, amp extracted from its layout, bias and banks as schematics, five corners), unless it names another run.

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
     - Met at all five corners with the amp extracted: DM 68.5 to 80.6 degrees, CM 60.4 to 71.7 degrees, DM gain margins 10.5 to 12.4 dB, crossovers 59 to 91 MHz. gm7 is 3.7 to 3.9 gm1 (operating points from working decks of the schematic that are not kept), short of the rule's 4 (see D2).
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
     - Met: both output common modes settle within 1.6 to 2.1 us at the five corners. The starts from every node at vdd and with vcm and iref late are D4.
   * - R4
     - At the fast corner code 31 leaves the corner at 2.013 to 2.019 MHz, so a search that demands a crossing of -3.01 dB rejects every good fast part. A dead filter runs to code 0 like a good slow part.
     - moderate
     - The procedure measures 100 kHz first and rejects the part outside 0 +/- 0.3 dB, takes every 2 MHz gain relative to it, keeps the nearer code either side of -3.01 dB or the end code, and accepts only -3.28 to -2.76 dB.
     - trim tests (stop at 31 at -2.95 dB passes, dead filter fails, stop at 0 at -3.4 dB fails), row trimmed_corner
     - Met. The trim tests pass, and the trim bench chooses code 0 at ss (1.9834 MHz) and ff_highrc (1.9552 MHz), 12 at tt (2.0074 MHz), and 31 at ff (2.0197 MHz) and ss_lowrc (2.0466 MHz).
   * - C1
     - Benches that name no trim code run every corner at the typical code 12. At slow passives the filter then sits near 1.59 MHz although the trimmed part ships at code 0 near 2.0 MHz, so a third harmonic from the input is attenuated by 2.6 dB instead of 1.2 dB and the resistor noise to 2 MHz reads about 5% low. A part at -59 dBc reads -60.4 dBc and passes.
     - moderate
     - Every deck runs at the code that the 27 C trim chooses for the same passives. The code is read from the passives corner in the deck's model parameters (benches/code.spice).
     - ``hd3``, ``noise``, ``tone``, ``loop`` and ``headroom`` benches at each corner, row trimmed_corner for the codes
     - Fixed. The codes in benches/code.spice (0, 12, 31) are the ones that the trim bench chooses at 27 C for the same passives, which rows now hold (D3).
   * - D1
     - Slow transistors with low passives at 27 C leave the corner at 2.065 MHz (1.62 V) with every bit on, so the trim rejects the part, while fast transistors with high passives land at 1.971 MHz at code 0. The three sign-off corners never pair them.
     - serious
     - Both passive crossings are corners of the project's configuration (ss_lowrc, ff_highrc), so every row holds there. R1, Rq, R2 and R3 were scaled up by 1.1%, which centres the design code between the two ends. Runs with ideal amplifiers showed that the spread comes from the bank and the supply rather than the OTAs (Design failures).
     - row trimmed_corner at five corners, ``benches/crossings.sh`` (trim at 1.62 and 1.98 V)
     - Met. The trim ends at 2.0466 MHz (code 31, ss_lowrc) and 1.9552 MHz (code 0, ff_highrc), 0.65 and 0.78% inside the window. At 1.98 V ss_lowrc ends at 2.0517 MHz (crossing run, schematic).
   * - D2
     - gm7 is 2.4 to 2.5 gm1 against the rule of 4, the differential gain margins are 7.3 to 9.1 dB, and the drawn amp adds capacitance at nodes A and B and at the outputs.
     - moderate
     - The cascodes carry about 250 uA (gm7 3.7 to 3.9 gm1), Cc is 1.8 pF, the second stage 292 uA and the pair 48 uA at the old current density. Supply current at tt went from 1.95 to 2.60 mA.
     - ``loop`` bench and its four margin rows, ``integrator`` bench and row amp_margin
     - Met with the amp extracted: phase margins of at least 68.5 degrees and gain margins of at least 10.5 dB at the five corners, and 69.9 to 74.9 degrees in the integrator at tt, ss and ff. gm7 stays short of 4 gm1.
   * - D3
     - The codes in benches/code.spice were typed in, so a recentred or drawn design could move the trim's choice while every other bench kept judging the old code.
     - moderate
     - Rows code_typical, code_high_passives and code_low_passives hold the trim bench's ``code`` at 27 C to 12, 0 and 31, the codes that benches/code.spice gives each passives corner.
     - the three code rows at five corners
     - Met: 12 at tt, 0 at ss and ff_highrc, 31 at ff and ss_lowrc.
   * - D4
     - The start-up cases of R3 from every node at vdd, and with vcm and iref arriving 5 us after the supply, had no bench of the project.
     - minor
     - Benches ``powerup_high`` and ``powerup_late`` run both cases. They are recorded, not sign-off rows.
     - ``benches/crossings.sh``, Crossings
     - Both settle at every crossing, within 1.26 us from vdd and 2.02 us after the late references, amp extracted (Crossings).
   * - D5
     - The headroom bench stopped on a 0.1 dB gain loss or a 20 mV common-mode move, which the loop gain hides until the stage collapses, so it read 210 mV at ss while the CMFB half tails had left saturation at 160 mV.
     - moderate
     - The bench now stops at the first 10 mV step where a device of either input pair, its tail or the CMFB amplifier has VDS below VDSAT, read on bench replicas that survive extraction.
     - ``headroom`` bench, row headroom, ``tests/test_bench_copies.py``
     - Met: 140 mV at ss, limited by the CMFB half tail xm111 of A1 (116 mV of VDS above VDSAT at the target). The replicas equal the amp's own devices to six digits (schematic, both probed).
   * - D6
     - The crossings of the ranges (ss cold and ff hot at 1.62 V, ss hot, ff cold at 1.98 V, and the passive crossings) were never run.
     - required
     - ``benches/crossings.sh`` runs the shortest bench of each block there, on the schematic and with the amp extracted.
     - ``benches/crossings.sh``, Crossings
     - Every block works at every crossing and no figure misses a limit, schematic and extracted. The tightest case is ss with low passives at 1.98 V, where the trim passes by 0.01 dB at 2.0531 MHz (extracted). The trimmed part drifts by -3.4 to +2.8% over temperature, which no row covers (Crossings).
   * - E1
     - On the first run with the amp extracted, the output common-mode error over ten mismatch samples rose to 31.7 mV (four samples above 20 mV) and the nominal error to 1.5 mV. The layout had split the sink-bias resistor xrs3 into seven series segments, each with its own contact heads, so it came out about 13% above the schematic's single device and the node-A sinks ran above their design current. The slow CMFB path then sat near the end of its range.
     - serious
     - xrs3 is now 25 units of the sink resistor xr61 in series, in the schematic and in the layout alike, with the diode at 1:25, so the ratio holds with every head counted at every corner.
     - row output_cm_mismatch with the amp extracted
     - Met: 0.5 to 2.9 mV over the ten samples, nominal below 0.05 mV.
   * - M1
     - The plan takes the amp as Section II-B of "Miller Compensation Using Current Buffers in Fully Differential CMOS Two-Stage Operational Amplifiers", with one left-half-plane zero gm7/(CB+Cc) near 300 MHz (Appendix A). The NMOS pair drains into node B, the source of the PMOS cascode, so the amp is the folded arrangement of Section II-C, whose gain (equation (38) of Appendix B) has a zero in each half plane near the square root of gm7 gm5/(CA Cc). The fit of each loaded amp puts its zero in the right half plane at 398 to 588 MHz at every corner and crossing, on the schematic and the extracted amp alike.
     - minor
     - No change to the amp. The zero adds its phase lag at the loop crossovers (59 to 91 MHz), which the ``loop`` bench measures on the transistors, and the margins hold. The model fits its one zero free in either half plane, and the README and the datasheet now cite Section II-C.
     - ``loop`` bench rows, ``model`` bench figures ota1_zero_mhz and ota2_zero_mhz
     - Margins met as in R1. Zero at +398 to +588 MHz (``make datasheet SWEEPS=model``, extracted).
   * - M2
     - A part trimmed at 27 C leaves the ±3% window over temperature. Against its own 27 C figure the corner rises 2.2 to 2.9% at -40 C and falls 3.0 to 3.4% at 85 C, so 14 of 45 points of the five corners at -40, 27 and 85 C and three supplies fall outside (worst -5.53% at ff_highrc and +5.55% at ss_lowrc).
     - moderate for a user, no row
     - None in this design. The specification holds the trimmed corner at 27 C only. The drift is the resistors' temperature coefficient. From 27 to 85 C at tt, R2 and R3 rise by 3.3% and the bank at code 12 by 0.1% (``model`` bench block runs), while the corner falls by 3.3%. A trim at one temperature cannot follow it, and the datasheet states the drift.
     - ``make datasheet`` drift sweep, datasheet section Drift of the trimmed corner
     - Recorded, not a sign-off row.
