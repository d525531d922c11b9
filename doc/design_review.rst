Design review
=============

The plan of the filter was read against the specification before any circuit was drawn, and each fault below was shown by a worked case. The table keeps the failing case, its severity, the fix now in the design, and the bench or run that covers it. Cases R1 to R4 come from the plan, C1 from the first runs of the benches, D1 to D6 from a review of the first cut on transistors, E1 from the first run on the extracted amp, M1 and M2 from building the model and the datasheet, V1 to V5 and N1 from the review of the quieter filter, L1 to L6 from drawing the bank, the resistors and the bias tree, and F1 to F4 from the fourth order. Status gives the figures of the last release run (``signoff run signoff/filter.toml --release``, amp extracted from its layout, bias, banks and resistors as schematics, five corners), unless it names another run. Drawing the other leaves and the top (L1 to L6, ``.ci/run`` of this revision with every leaf extracted and the top's wire loads in the loop bench) moved the margins by 0.5 degrees or less, the trimmed corner as L1 gives, the passband gain to -0.210 dB, HD3 to -92.6 dBc, the noise to 99.2 uVrms at ss and the mismatch CM error to 2.6 mV.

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
     - Met at all five corners with the amp extracted: DM 63.8 to 76.6 degrees, CM 60.1 to 70.1 degrees, DM gain margins 8.3 to 10.7 dB, crossovers 48 to 77 MHz. The wider input pair of N1 cost about 4 degrees and 2 dB against the previous design. gm7 stays short of the rule's 4 gm1 (see D2).
   * - R2
     - A1's return ratio, with A1's output cut, sees the positive loop through A2, R3 and Rq, so T1 is negative at DC while T2 is positive. A margin read by unwrapping from DC is 180 degrees off for A1.
     - moderate
     - The margin is 180 degrees plus the wrapped phase at the last 0 dB crossing. The ``loop`` bench checks the sign of each return ratio at DC and prints no margin when it is wrong. A closed-loop cross-check of OTA1 is recorded below.
     - ``loop`` bench, closed-loop cross-check
     - Met. T1 is negative and T2 positive at DC at every corner (loop bench). The closed-loop step at OTA1's output pins (``stepcheck`` bench, tt, every leaf extracted, this revision) rises in 5.8 ns with no overshoot, against 3.4 ns on the design before N1.
   * - R3
     - Power-up with every node at 0 V, or with the outputs low, can hold both input pairs off while the fixed PMOS load holds node A high and the outputs at 10 to 20 mV. The operating point behind the ac benches then has two solutions.
     - serious
     - The node-A sink is larger than the fixed half of the PMOS load, so with both pairs off node A is pulled low and the outputs rise. Every bench that starts from an operating point prints no figure unless both output common modes lie within 20 mV of vcm.
     - ``powerup`` bench, row startup, and the dc state check in every deck
     - Met: both output common modes settle within 3.3 to 4.7 us at the five corners. The larger gate area on ``vbp`` and ``vsink`` (N1) slowed it from 1.6 to 2.1 us. The starts from every node at vdd and with vcm and iref late are D4.
   * - R4
     - At the fast corner code 31 leaves the corner at 2.013 to 2.019 MHz, so a search that demands a crossing of -3.01 dB rejects every good fast part. A dead filter runs to code 0 like a good slow part.
     - moderate
     - The procedure measures 100 kHz first and rejects the part outside 0 +/- 0.3 dB, takes every 2 MHz gain relative to it, keeps the nearer code either side of -3.01 dB or the end code, and accepts only -3.28 to -2.76 dB.
     - trim tests (stop at 31 at -2.95 dB passes, dead filter fails, stop at 0 at -3.4 dB fails), row trimmed_corner
     - Met. The trim tests pass, and the trim bench chooses code 0 at ss (1.9830 MHz) and ff_highrc (1.9558 MHz), 12 at tt (2.0061 MHz), and 31 at ff (2.0115 MHz) and ss_lowrc (2.0371 MHz).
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
     - Met. The trim ends at 2.0371 MHz (code 31, ss_lowrc) and 1.9558 MHz (code 0, ff_highrc), 1.11 and 0.81% inside the window. At 1.98 V ss_lowrc ends at 2.0432 MHz, 0.82% inside (trim bench, amp extracted), after the network was raised 0.42% to centre the quieter amp (Design failures, Trim centring at half the impedance).
   * - D2
     - gm7 is 2.4 to 2.5 gm1 against the rule of 4, the differential gain margins are 7.3 to 9.1 dB, and the drawn amp adds capacitance at nodes A and B and at the outputs.
     - moderate
     - The cascodes carry about 250 uA (gm7 3.7 to 3.9 gm1), Cc is 1.8 pF (2.3 pF since N1), the second stage 292 uA and the pair 48 uA at the old current density. Supply current at tt went from 1.95 to 2.60 mA.
     - ``loop`` bench and its four margin rows, ``integrator`` bench and row amp_margin
     - Met with the amp extracted: phase margins of at least 63.8 degrees and gain margins of at least 8.3 dB at the five corners, and 65.7 to 71.6 degrees in the integrator at tt, ss and ff (``signoff run signoff/amp.toml --release``). The quieter amp of N1 gave up about 4 degrees and 2 dB of the 68.5 degrees and 10.5 dB reached here. gm7 stays short of 4 gm1.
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
     - Both settle at every crossing, within 2.21 us from vdd and 4.58 us after the late references, amp extracted (Crossings, quieter design).
   * - D5
     - The headroom bench stopped on a 0.1 dB gain loss or a 20 mV common-mode move, which the loop gain hides until the stage collapses, so it read 210 mV at ss while the CMFB half tails had left saturation at 160 mV.
     - moderate
     - The bench now stops at the first 10 mV step where a device of either input pair, its tail or the CMFB amplifier has VDS below VDSAT, read on bench replicas that survive extraction.
     - ``headroom`` bench, row headroom, ``tests/test_bench_copies.py``
     - Met: 140 mV at ss, limited by the CMFB half tail xm111 of A1. The replicas equal the amp's own devices to six digits (schematic, both probed, on the design before N1). The bench now watches the PMOS gate stack too (V3).
   * - D6
     - The crossings of the ranges (ss cold and ff hot at 1.62 V, ss hot, ff cold at 1.98 V, and the passive crossings) were never run.
     - required
     - ``benches/crossings.sh`` runs the shortest bench of each block there, on the schematic and with the amp extracted.
     - ``benches/crossings.sh``, Crossings
     - Every block works at every crossing and no figure misses a limit, amp extracted (the quieter design was not rerun as a schematic). The trim ends 0.82% inside the window at ss with low passives and 1.98 V (2.0432 MHz) and 0.81% inside at ff with high passives (1.9557 MHz). The trimmed part drifts by -3.3 to +2.8% over temperature, which no row covers (Crossings). The second crossing run, with every leaf extracted, also found every block working and no limit missed.
   * - E1
     - On the first run with the amp extracted, the output common-mode error over ten mismatch samples rose to 31.7 mV (four samples above 20 mV) and the nominal error to 1.5 mV. The layout had split the sink-bias resistor xrs3 into seven series segments, each with its own contact heads, so it came out about 13% above the schematic's single device and the node-A sinks ran above their design current. The slow CMFB path then sat near the end of its range.
     - serious
     - xrs3 is now 25 units of the sink resistor xr61 in series, in the schematic and in the layout alike, with the diode at 1:25, so the ratio holds with every head counted at every corner.
     - row output_cm_mismatch with the amp extracted
     - Met: 0.4 to 2.1 mV over the ten samples, nominal below 0.09 mV.
   * - M1
     - The plan takes the amp as Section II-B of "Miller Compensation Using Current Buffers in Fully Differential CMOS Two-Stage Operational Amplifiers", with one left-half-plane zero gm7/(CB+Cc) near 300 MHz (Appendix A). The NMOS pair drains into node B, the source of the PMOS cascode, so the amp is the folded arrangement of Section II-C, whose gain (equation (38) of Appendix B) has a zero in each half plane near the square root of gm7 gm5/(CA Cc). The fit of each loaded amp puts its zero in the right half plane at 398 to 588 MHz at every corner and crossing, on the schematic and the extracted amp alike.
     - minor
     - No change to the amp. The zero adds its phase lag at the loop crossovers (59 to 91 MHz), which the ``loop`` bench measures on the transistors, and the margins hold. The model fits its one zero free in either half plane, and the README and the datasheet now cite Section II-C.
     - ``loop`` bench rows, ``model`` bench figures ota1_zero_mhz and ota2_zero_mhz
     - Margins met as in R1. With 2.3 pF of Cc (N1) the zero fell to +249 to +308 MHz at the five corners (``model`` bench in the filter sign-off, extracted), still three or more times the loop crossovers.
   * - M2
     - A part trimmed at 27 C leaves the ±3% window over temperature. Against its own 27 C figure the corner rises 2.2 to 2.8% at -40 C and falls 3.0 to 3.4% at 85 C, so 13 of 45 points of the five corners at -40, 27 and 85 C and three supplies fall outside (worst -5.46% at ff_highrc and +4.96% at ss_lowrc, drift sweep of the quieter design, amp extracted).
     - moderate for a user, no row
     - None in this design. The specification holds the trimmed corner at 27 C only. The drift is the resistors' temperature coefficient. From 27 to 85 C at tt, R2 and R3 rise by 3.3% and the bank at code 12 by 0.1% (``model`` bench block runs), while the corner falls by 3.3%. A trim at one temperature cannot follow it, and the datasheet states the drift.
     - ``make datasheet`` drift sweep, datasheet section Drift of the trimmed corner
     - Recorded, not a sign-off row.
   * - V1
     - ``vbp`` drives the fixed loads xm31/32, the sink replica xms1 and the second-stage sources xm81/82. Degenerating the loads and their replica would move ``vbp`` down by the drop, and the undegenerated xm81/82 would each carry several times their 290 uA, past the 3 mA supply limit.
     - serious
     - The loads are not degenerated. Their noise falls through length and overdrive (150/3), and xm81/82 (210/3) and both replicas (7.5/3) take the loads' length and finger width, so the second stage and the node-A sink hold their ratios to the loads by geometry.
     - rows supply_current and startup (``powerup`` bench)
     - Met: 2.51 mA at tt, start-up within 4.7 us at the five corners.
   * - V2
     - Degenerating the steered loads, whose diode must follow them, would divide the conductance of the ``steer`` node by about 4 and put its pole near 25 MHz, under the common-mode crossover, so the CM margin at ff would fall towards 25 to 30 degrees.
     - serious
     - The steered loads are not degenerated. They went from 46/0.25 to 34.5/0.75, longer against flicker and narrower to keep the steer pole, with the diode xm12 at 7.5/0.75 for the same 1:4.6. L = 1 took the CM margin to 42 degrees and was dropped (Design failures).
     - rows ota1_cm_margin and ota2_cm_margin (``loop`` bench)
     - Met: CM margins of 60.1 to 70.1 degrees at the five corners, lowest at ss_lowrc.
   * - V3
     - At 1.62 V, ss, -40 C the PMOS gate stack (VSD of the load, VSG of the cascode, and about 0.15 V for the NMOS that sets ``vbc``) has no room for 0.3 to 0.4 V of degeneration. ``steer``, ``vbc`` and ``vbp`` would fall near or below ground and the common-mode loop would saturate with the outputs high.
     - serious
     - No degeneration. The loads gained overdrive within the stack, and the triode device xmbc2 went from L = 0.2 to 0.24 um, which gives the loads 0.377 V of VSD against 0.247 V of VDSAT at ss, -40 C. The ``headroom`` bench now also stops where xmbp, xmbc, the fixed or the steered loads leave saturation.
     - row headroom (``headroom`` bench), ``tests/test_bench_copies.py``
     - Met: 140 mV at ss, still limited by the CMFB half tail xm111, so no device of the gate stack leaves saturation first.
   * - V4
     - With the plan's own factors the noise budget came to 100 to 110 uVrms at tt for halved resistors and quieter loads, not below 100, so the stretch row was at the edge of the topology.
     - serious
     - The budget was restated as an estimate, with at least 20% margin on the binding row (120 uVrms) whatever happened and the stretch row as the aim. Four attempts are recorded (Design failures, Output noise towards the stretch row).
     - rows noise and noise_stretch, ``make noise-split``
     - Met: 95.0 to 99.7 uVrms at the five corners, worst at ss. The stretch row is met with 0.25% to spare.
   * - V5
     - Halving on-chip R1 with a 1 kOhm source that does not scale gives 8.97 kOhm in total against R3 = 8.47 kOhm, a passband gain of -0.50 dB at tt and -0.71 dB at ss_lowrc. Halving lengths instead of values leaves the contact heads whole and puts R2 and R3 1.65% high.
     - serious
     - On-chip R1 is R3 less 1 kOhm, and every length is computed from its value with the heads counted (277.9 Ohm plus 230.3 Ohm per um at w = 1.41 um, tt, 27 C, from ngspice runs of the kit's res_high_po). R2 and R3 lie within 0.004% of their value at tt.
     - row passband_gain (``tone`` bench), row trimmed_corner
     - Met: passband gain -0.221 to +0.160 dB at the five corners, worst at ss_lowrc.
   * - N1
     - At tt, 85 C the output noise split (schematic, .noise summary) gave A1's fixed and steered loads 55.1 and 43.6 uVrms against 56.8 for its input pair, because they carry four to five times the pair current at a small overdrive. With the resistors at 83.9 uVrms, the noise row kept only 7.5% of margin and the stretch row was missed by 39%.
     - moderate
     - Network impedance halved (resistors at half value, banks of twice the capacitance with switches twice as wide), fixed loads 150/3, steered loads 34.5/0.75, input pair 600/0.5, node-A sinks at L = 2, Cc 2.3 pF as two plates per side. The amp was redrawn (44,355 um2).
     - rows noise and noise_stretch, ``make noise-split`` at every corner
     - Met: at tt the loads now give 30.4 (fixed) and 31.6 uVrms (steered) against 44.1 for the pair, and the resistors 58.5 uVrms (``make noise-split CORNER=tt``, schematic). The noise row keeps 33% of margin.
   * - L1
     - The extracted bank carries about 118 fF more across it than its schematic at code 12 (wiring between the plates and the bit tracks), which lowers every corner by about 0.6% and would move the code that the trim chooses at tt off 12.
     - moderate
     - The eight fixed plates went from 21.5 to 21.33 um, so the extracted bank at code 12 holds 9.469 pF against the schematic's 9.466 pF. Top-plate contacts are narrow strips, because full-plate contacts made Magic count the metal 4 over each bottom plate as 350 fF between sum and out.
     - row code_typical and the two other code rows, trim bench at the passive crossings
     - Met with every leaf extracted: codes 12, 0 and 31. The trim ends 1.95% inside the window at ss_lowrc and 1.98 V (2.0198 MHz) and 2.49% inside at ff_highrc (1.9883 MHz), against 0.82% and 0.81% before the leaves were drawn (trim bench at the crossings, ``benches/crossings.sh``).
   * - L2
     - The switch well junction (p-well on sum over the deep n-well at vdd) cannot be the kit's diode: with its area in um2 the series resistance falls to 3.75 pOhm (2.7e11 S on sum), with the area in m2 the capacitance falls to 2e-20 F, and Magic does not extract the diode, so LVS could not match it. A plain capacitor fails LVS as an ideal element.
     - moderate
     - The junction is left to the extraction, which puts about 104 fF between sum and vdd in each bank. ``benches/capbank.sp`` measures the capacitance from vdd to sum and stops with an error below 94 fF, which the schematic alone (57 fF) does not reach. Magic counts 0.12 fF/um2 with no sidewall, against about 0.28 fF/um2 and 0.3 fF/um of the kit's diode, so the extraction reads this junction about three times low (about 300 fF expected). The missing 200 fF or so would sit on the virtual ground beside 9.5 pF of bank. Its effect on the rows was not simulated.
     - ``capbank`` bench in ``signoff/capbank.toml``
     - Checked: 166 fF from vdd to sum at tt. The factor of three is a known error of the extraction, not mended. With 210 fF more from each summing node to vdd, a copy of the loop bench at ss_lowrc (every leaf extracted, with the top's wire loads) gave margins of 68.90, 63.46, 61.03 and 59.46 degrees against 68.96, 63.35, 61.14 and 59.58 without it (OTA1, OTA2, then their common-mode loops).
   * - L3
     - Over ten fixed-seed mismatch samples the resistor ratios Rq/R2, R3/R2 and R1/R3 of either half err by up to 1.47%, against 0.55% that the trim range leaves at the passive crossings. The kit gives each res_high_po head a spread of 6.3%/sqrt(w), which at w = 1.41 um is more than a 5 um body's. One device for each resistor read 0.48 to 1.21% on the same samples.
     - moderate
     - Every unit widened to w = 5.73 um at the same values, order and unit count, where a head of about 59 Ohm spreads by about 1.5 Ohm. The row grew from 2,623 to 12,824 um2.
     - row ratio_match in ``signoff/resistors.toml``
     - Met: 0.10 to 0.25% over the ten samples, 0.010% without mismatch at tt (``signoff run signoff/resistors.toml``, extracted row).
   * - L4
     - Splitting each resistor into units of about 1.5 kOhm puts up to six pairs of contact heads into each, and the heads move only about 12.5% over the resistor corners with no temperature coefficient, so the resistors' corner spread shrinks by about 0.3% and both trim ends move towards 2.0 MHz.
     - minor
     - None needed: the values at tt are within 0.1% of design, and the change helps the trim range.
     - rows trimmed_corner and passband_gain
     - Met, as in L1.
   * - L5
     - Once the filter simulates the extracted bank, a planted slip in the bank's netlist alone no longer reaches any filter row, so the circuit fault that the model's step row caught would go unseen there.
     - minor
     - The msb fault now halves bit 4 in the bank's netlist and in its drawing alike, and its build remakes the layout, so the filter simulates the faulty drawn bank and trim_monotonic fails. The gate-drive fault exchanges the two gate drives in the netlist and in the drawing alike, so the bank's own span row in ``signoff/capbank.toml`` catches it (about 0.6 against at least 1.654).
     - ``[[fault]]`` entries of ``signoff/filter.toml`` and ``signoff/capbank.toml``
     - Caught in CI.
   * - L6
     - Resistor units of w = 5.73 um (L3) carry about 15 times the substrate capacitance of the 1.41 um units, and part of it sits on the summing nodes, where it raises the noise gain of OTA1's input noise. The noise at ss, 85 C rose from 99.89 to 100.14 uVrms, over the 100 uVrms stretch row.
     - moderate
     - The node-A sinks are degenerated by 1.27 kOhm in place of 1.04 kOhm (xr61, xr62 and the sink bias chain at l = 4.3 um), which lowers the noise at ss, 85 C to 99.17 uVrms.
     - rows noise and noise_stretch, ``noise`` bench
     - Met: 99.17 uVrms at ss, 85 C (``signoff sim signoff/filter.toml noise --corner ss``, every leaf extracted).
   * - F1
     - The amps' excess phase raises every Q. The built second order peaks 0.054 dB at tt (Q about 0.75 for 0.707), and in the fourth order the same integrators would take Q_A from 1.31 to about 1.46 and peak 0.4 to 0.8 dB.
     - serious
     - Each Rq of the fourth order is set for 1/Q_set = 1/Q + d: d = 0.081 in biquad A, read from the second order's peaking, and 0.062 in biquad B (F4), so Rq = 1.1815 R and 0.5236 R. The planted fault ``tests/faults/filter4_rq_no_excess_phase.patch`` sets biquad A's Rq to 1.3066 R in the netlist and the drawing.
     - row peaking of ``signoff/filter4.toml`` and its fault
     - Met in the CI run of this revision: 0.066, 0.080, 0.000 and 0.160 dB at tt, ss, ss_lowrc and ff_highrc. The fault peaks 0.15 to 0.52 dB and fails the row at three of the four corners; it is caught in CI.
   * - F2
     - The corner of the fourth order with its Q corrected falls about 5% below that of the second order at the same code, so the second order's centring and code map cannot serve it.
     - moderate
     - R2 = R3 = 8.126 kOhm in both rows, with R1 and Rq following, and the fourth order's own code map ``benches/code4.spice`` (12 at typical, 0 at high and 31 at low passives).
     - rows main_tt, trimmed_corner and the code rows of ``signoff/filter4.toml``
     - Met in the CI run of this revision: 1.9958 MHz at code 12 and tt; the trim chooses 12, 0, 31 and 0 at tt, ss, ss_lowrc and ff_highrc and ends at 1.9960, 1.9856, 1.9965 and 1.9804 MHz.
   * - F3
     - The trim bench was the long pole of CI, and the first CI with the flat macro ran past signoff's 30-minute time-out on every trim (Design failures, Trim runs past signoff's time-out in CI). The fourth order's first trim at ss_lowrc passed the time-out too, and its benches took about 75 CPU minutes, more than CI could hold beside the second order.
     - moderate
     - The search starts at the design code and predicts the code from the Butterworth magnitude of the filter's order (Design failures, Fourth order's trim past the time-out at low passives). Its captures are shorter, every deck but the noise decks solves with KLU, and the tone and hd3 decks take the transient's own operating point and shorter windows. ``.ci/run`` runs the fourth order on four cores and the second order on three side by side, and the macro and the leaves on the last core.
     - ``.ci/run``, ``tests/test_search_captures.py``
     - Met: ``.ci/run`` on a clean clone of this revision passed in 26.3 minutes on 8 cores, and on a clean clone of 5688a46, with the same circuits and benches, in 21.3 minutes, every configuration ``SIGNOFF PASS`` in both. Each trim took two or three 2.0 MHz captures, and the longest, the fourth order's at ss_lowrc, took 336 s beside the other runs (run of 5688a46).
   * - F4
     - At ss_lowrc and -40 C the fourth order trimmed at 27 C stands at 2.028 MHz with its sections' Q at its lowest, and in the first build its attenuation at 4.0 MHz read 22.92 dB against 23 dB. Raising Q alone moves the corner up at code 31, the end of the range, and raises the peaking at ff_highrc, where the Q is highest.
     - moderate
     - Three recorded attempts (Design failures, Fourth order's attenuation at low passives, -40 C). Biquad B's term is 0.062 in place of 0.081, which lifts its Q by 1%, and R rose from 8.085 to 8.126 kOhm to hold the trim codes, which parts the attenuation's and the peaking's margins evenly.
     - rows attenuation and peaking of ``signoff/filter4.toml``
     - Met in the CI run of this revision: 23.04 dB at ss_lowrc and 0.160 dB of peaking at ff_highrc, 0.04 dB from each limit. A wider margin on both needs a smaller spread of Q over the corners (lower switch resistance in the banks or more bandwidth in the amps).
