Design failures
===============

Each entry is a failure met while the filter was built, with its cause and the fix now in the design. Every figure is from the schematic unless it says extracted. Where an entry names no bench, the figure came from a working deck of the block that is not kept in the project (the amp in a copy of the filter with ideal resistors and capacitors, or the bank alone), and it is not reproduced by any committed bench.

Amp stability, first cut
------------------------

The first amp had a differential gain margin of 5.7 dB in the closed filter (A1, tt) and common-mode margins of 38.5 and 45.3 degrees. The cascode carried only 121 uA, because its current is the load current less the pair current, not the load current. The pole at the steer node sat near 110 MHz and the common-mode loop had about twice the differential gm.

Fix: the node-A sink went to 130 uA, the cascode to 240/0.15, the steered loads to L = 0.25, and the CMFB tail was split with about 4.5 kOhm of degeneration between the halves, so that the common-mode loop crosses near 50 MHz, below the differential loop.

Cascode gm below four times the pair gm
---------------------------------------

The rule gm7 at least 4 gm1 could not be met within the plan's supply budget of 1.9 mA. A pfet_01v8 reaches a gm/Id of about 15 at 27 C even at 400/0.15, so 3.2 mS needs about 210 uA in each cascode. The first cut reached 2.4 to 2.5 times gm1, and beta gm1 (Cc+CB)/(gm7 Cc) was about 0.45 against 0.3, with differential gain margins of 7.3 to 9.1 dB over the corners and crossings.

The cascodes now carry about 250 uA (300/0.15), fed by a fixed load of 200/0.5 and returned by a node-A sink of 500/1, so gm7 is 3.7 to 3.9 times gm1 (operating points at tt, ss and ff from working decks of the schematic that are not kept). The supply current at tt went from 1.95 to 2.60 mA (``powerup`` bench in ``signoff run signoff/filter.toml``, amp extracted). Raising the cascode current alone (about 210 uA at W = 400 um) brought the gain margins to 9.3 to 9.6 dB but cost OTA2 its phase margin (57.6 degrees at ss_lowrc, ``loop`` bench, schematic), because the wider cascode and sink add capacitance at nodes A and B. Cc went from 1.2 to 1.8 pF (30 x 30 um, the generator's largest side), the second stage from 240 to 292 uA (xm51 70/0.3, xm81 270/0.5) and the cascode back to W = 300 um. The same change first raised the output noise to 147 uVrms at ss, 85 C (``noise`` bench, schematic), because the fixed load's thermal noise grows with its current. The pair went to 48 uA on 240/0.5 at the same current density, so the tail voltage is unchanged, and the noise came back to 139 uVrms (138.8 uVrms in ``signoff run signoff/filter.toml``, amp extracted).

Loads in triode from the cascode bias
-------------------------------------

A plain diode for the cascode gate left the PMOS loads at 0.135 V of VSD. A wide-swing bias replaced it. A short PMOS in triode (0.42/0.2) sets the load VSD near 0.3 V, and a diode of the cascode's own density tracks its VT.

Output common-mode error
------------------------

The CMFB amplifier was first a degenerated pair into a diode, and its DC transconductance was only about 0.1 mS. Every current error that the common-mode loop must correct at node B was divided by it. Mirrors at 0.2 V of VDS gave output common-mode errors of +21 to +33 mV at ss. Every NMOS mirror then went to L = 1, the PMOS diodes got replica cascodes and the CMFB pair was widened, which left about 13 mV at ss and ff. Steered loads at L = 0.15 were tried and dropped, because the ff error went to -35 mV.

The ten fixed-seed mismatch samples of the ``tone`` bench at tt then read 3 to 27 mV against the 20 mV limit. A threshold step on one device at a time, weighted by the kit's threshold spread for its size, put 57% of the variance on the steer diode (10/0.25) and 26% on the fixed-load replica (10/0.5). A slow, high-gain path now runs in parallel with the degenerated pair. A weak-inversion pair (10/2) into a long PMOS mirror drives a PMOS that diverts about 8 uA from the steer diode, and its gate capacitance sets the slow pole, so it fixes the DC output common mode while the degenerated pair still sets the loop above 1 MHz. The CMFB half tails went from 20 to 30 uA so that the diverting PMOS never turns off, and the degeneration from 4.5 to 5.8 kOhm to keep the ff common-mode margin. The samples now read 0.7 to 3.1 mV and the nominal error is below 0.2 mV at every corner (``signoff run signoff/filter.toml``, schematic). Start-up takes about 0.8 us longer, because the slow node must charge.

A first version of the slow path sat 3.8 mV off at ss, because its pair and mirror ran at unequal drain voltages at 1.62 V and -40 C. The diverting device was then made a PMOS at the density of the mirror, so that its gate sits near the mirror's at every corner.

Junction diode of the switch well
---------------------------------

The kit's parasitic diode between the switch p-well and the deep n-well (diode_pw2dn) was first placed on each summing node. Its series resistance is divided by the area, which is given in square micrometres, so the diode put about 1e11 S on an internal node. The operating point then pushed about 4 uA into each summing node, which moved them by up to 26 mV, and every transient of the whole filter stopped at about 10 ns with "Timestep too small". A plain capacitor of 47 fF from each summing node to vdd then stood for the junction, the diode's own capacitance at 0.9 V of reverse bias for an estimated 120 um2 well, with no leakage.

Other units do not mend it. In the kit's combined models the diode is a level 3 diode whose cj is scaled by 1e-12 and whose rs is 900e-12 ohm, and ngspice divides rs by the area too. With the area in um2 (240 and 66 um) the capacitance is right, 87 fF at 0.9 V and tt, but the series resistance is 3.75 pOhm, which is the 2.7e11 S above. With the area in m2 (240e-12 and 66e-6) the resistance is a sane 3.75 Ohm, but the capacitance falls to 2e-20 F. The same holds with and without scale=1e-6. Magic does not extract this diode either, so it could not pass LVS.

Now that the bank is drawn, the junction comes from the extraction: Magic puts the p-well over the deep n-well on sum as a plain capacitor, 104 fF of wiring between sum and vdd in each bank. That is 0.12 fF/um2 over the 951 um2 well with no sidewall, while the kit's diode gives about 0.28 fF/um2 and 0.3 fF/um at 0.9 V, about 300 fF for this well, so the extraction reads the junction low by a factor of about 3. ``benches/capbank.sp`` measures the capacitance from vdd to sum at 2 MHz, 166 fF at tt with the switches' own junctions, and stops with an error below the 94 fF that the schematic used to carry, which the bank's schematic alone (57 fF) does not reach.

Switch resistance at the slow corner
------------------------------------

Switch widths scaled exactly with the bit (34, 17, 8.5, 4.25, 2.125 um) gave Ron C of 1.99 to 3.07 ns at ss, -40 C with the capacitors at their high corner, because narrow devices have a higher threshold. The widths are now 36, 18, 9, 6 and 4 um, which gives 1.53 to 1.92 ns.

Comparisons in ngspice control blocks
-------------------------------------

In a ``.control`` block, ``<`` and ``>`` are read as redirections, so ``if a > b`` wrote a file and compared nothing. Every bench uses ``lt``, ``gt``, ``le`` and ``ge``.

Output noise
------------

The first amp gave 196 to 203 uVrms of output noise at 85 C against the 150 uVrms limit (``noise`` bench, schematic, tt, ss and ff). Per-device contributions from the same deck with a noise summary showed A1's node-A sinks as the largest term, ahead of A1's input pair, A2's sinks and A1's steered and fixed loads. The sinks carried 130 uA at a small overdrive, so their gm exceeded gm1, and their noise current adds directly to the signal current at node A.

Each sink now has a 2 kOhm res_high_po source resistor (0.27 V drop), and the sinks take their gate from a degenerated diode fed by a 1/4 replica of the fixed load, so the ratio of sink to fixed load that the start-up relies on is set by geometry alone. The input pair went from W = 100 um to 200 um to cut its flicker noise. The attempts, each read with the ``noise`` bench at 85 C:

.. list-table::
   :header-rows: 1

   * - Change
     - Noise (uVrms)
     - Other effect
   * - none
     - 199.2 tt, 202.7 ss, 196.2 ff
     -
   * - sinks degenerated by 2 kOhm
     - 146.0 tt
     - sink noise from 89 to 21 uV each
   * - and pair at W = 200 um, L = 0.5 um (kept)
     - 133.8 tt, 137.1 ss, 130.7 ff
     - DM margins about 5 degrees lower, gain margins about 1 dB lower
   * - pair at W = 100 um, L = 1 um instead
     - 141.7 tt
     - crossover down to 88 MHz, dropped
   * - 3 kOhm sink resistors
     - 132.3 tt
     - node A at 0.68 V at ff leaves the sink little headroom, dropped
   * - steered loads at L = 0.35 um
     - 132.5 tt
     - ff common-mode margins fell to 54.8 and 49.4 degrees, dropped

The noise row is met at every corner. The 100 uVrms stretch row is not. A1's input pair, its steered and fixed loads and R2 are now the largest terms at tt.

Output noise towards the stretch row
------------------------------------

The filter above met the noise row with 7.5% to spare (138.8 uVrms at ss, 85 C, amp extracted), and a .noise summary at tt, 85 C, code 12 on the schematic split it into A1's input pair (56.8 uVrms), A1's fixed loads xm31/32 (55.1), A1's steered loads (43.6), A1's node-A sinks (30.5), all of A2 (47.7) and the four resistor pairs (83.9). A1's PMOS loads gave more noise than its pair, because they carry four to five times the pair current at a small overdrive. Every attempt below was read with ``make noise-split`` or an equivalent .noise summary at 85 C on the schematic amp, with the margins from the ``loop`` bench at the five corners (``signoff sim ... --schematic``). Noise entries are uVrms, with thermal and flicker in brackets.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 14 12

   * - Change
     - tt, 85 C
     - ss, 85 C
     - Worst DM margin and gain margin, worst CM margin
     - Supply at tt
   * - network impedance halved, R1 the source short of R3
     - 122.1: resistors 58.1, pair 56.7 (35.0/44.6), fixed loads 55.0 (45.5/30.8), steered 43.6 (31.1/30.5), sinks 32.6 (28.8/15.3), A2 47.4
     - 123.5: resistors 61.9, pair 57.0, fixed loads 54.8, steered 43.5, sinks 31.2, A2 47.3
     - 67.5 deg and 10.1 dB at ss_lowrc, 66.6 deg at ff
     - 2.60 mA
   * - and fixed loads 100/1, pair 240/1, steered loads 46/0.5
     - 112.7: resistors 58.2, pair 50.5 (38.3/32.9), fixed loads 46.8 (39.9/24.3), steered 38.7 (29.6/25.0), sinks 33.3, A2 43.5
     - 114.3
     - 61.3 deg and 8.3 dB at ss_lowrc, 63.0 deg at ss_lowrc
     - 2.56 mA
   * - instead pair 960/0.5, Cc 3.9 pF, fixed loads 100/2, steered loads 34.5/0.8, sinks at L = 2
     - 96.2: resistors 59.3, pair 40.6 (33.6/22.7), fixed loads 31.5 (28.8/12.9), steered 30.6 (24.1/18.8), sinks 29.1, A2 35.2
     - 98.7
     - 73.5 deg and 10.2 dB at ss_lowrc, 65.0 deg at ss_lowrc
     - 2.52 mA
   * - pair 600/0.5, Cc 2.3 pF, fixed loads 150/3 with xm81/82 and both replicas at L = 3, steered loads 34.5/0.75 (kept)
     - 97.3: resistors 58.4, pair 44.1 (33.6/28.6), fixed loads 30.5 (29.0/9.2), steered 31.6 (24.6/19.9), sinks 29.3 (27.6/9.9), A2 35.4
     - 99.6: resistors 62.2, pair 44.6, fixed loads 30.6, steered 31.5, sinks 28.2, A2 35.5
     - 64.5 deg and 8.6 dB at ss_lowrc, 61.5 deg at ss_lowrc
     - 2.51 mA

The third attempt met the stretch row but failed the trim. Its 3.9 pF of Cc halved the loop crossover (81 to 40 MHz), so the finite gain-bandwidth lifted the corner about 1.4%, code 31 no longer reached the window at ss_lowrc (-2.72 dB relative against an edge of -2.76 dB), and tt chose code 13. The pair went back to 600 um with 2.3 pF, which keeps the crossover near 63 MHz at tt. Other single changes read at tt on the schematic: fixed loads at 50/1 gave 113.7 uVrms, a pair of 480/0.5 with 1.8 pF of Cc 114.7 uVrms at 59.7 degrees of DM margin, Cc of 1.5, 1.8 and 2.2 pF DM margins of 49.7, 59.1 and 65.9 degrees, and steered loads at L = 1 a CM margin of 42 degrees, below the 45 degree limit. Sinks at L = 4 lengthened start-up to 5.7 us through the gate area on ``vsink``.

The fixed loads keep their gate ``vbp`` with the second-stage sources xm81/82 and the replicas xmr1 and xms1, which now share their length of 3 um and their finger width, so the second stage and the node-A sink bias hold their ratios to the loads by geometry. With the amp extracted the kept design gives 99.74 uVrms at ss (``signoff sim signoff/filter.toml noise --corner ss``). The DM margin fell from 67.5 to 64.5 degrees and the gain margin from 10.1 to 8.6 dB at ss_lowrc on the schematic, because of the wider pair's capacitance on node B. Start-up went from 2.1 to 4.6 us, because of the gate area on ``vbp`` and ``vsink``.

Miller capacitor past the generator's side
------------------------------------------

The kept amp first had each Cc as one MIM of 34 x 34 um, but Magic's MIM generator draws at most 30 um a side. Each Cc is now two plates of 24 x 24 um in parallel, 2.333 pF against 2.332 pF for the single plate at tt.

Trim centring at half the impedance
-----------------------------------

With the old amp, halving the network lowered every corner by about 0.23%, because the amps load it twice as hard, and the larger MIM units lost less to edge shrink at the low corner. ff_highrc then ended 0.54% inside the window (trim bench, 1.9504 MHz at code 0). The quieter amp lifted every corner again with its lower crossover, and with it extracted ss_lowrc at 1.98 V ended only 0.40% inside (2.0518 MHz at code 31) while ff_highrc kept 1.24% (1.9640 MHz at code 0), trim bench on the extracted amp. R2, R3 and Rq were raised together by 0.42%, with R1 again R3 less the source, which moves every corner down alike.

Trim range at the passive crossings
-----------------------------------

With slow transistors and low passives at 27 C, the first cut left the corner at 2.065 MHz (1.62 V) with every bit on, so the trim rejected the part, while fast transistors with high passives landed at 1.971 MHz at code 0. The spread between those ends was first put down to the OTAs' gain-bandwidth. Runs of the filter with both OTAs replaced by ideal amplifiers, in decks that are not kept, showed the same spread: 1.18% between ss and ff at low passives and code 31, and 1.32% at high passives and code 0, against 1.28% and 1.40% with the transistor OTAs. It comes from the bank's switches and from the supply, and 20% more or less gain-bandwidth moved both ends together by about 0.12%.

Fix: R1, Rq, R2 and R3 were scaled up together by 1.1%, which puts the mid-code corner at 1.88 MHz. The trim bench now ends at 2.0452 MHz (code 31, ss_lowrc) and 1.9538 MHz (code 0, ff_highrc), 0.72% inside each edge of the window (``benches/crossings.sh --schematic``, trim at 27 C). A wider margin needs a change in the bank.

Sink-bias resistor in segments
------------------------------

The first run with the amp extracted gave output common-mode errors of 0.5 to 31.7 mV over the ten mismatch samples at tt, four of them above 20 mV, and 1.5 mV without mismatch (``signoff run signoff/filter.toml``, extracted). The layout had drawn the sink-bias resistor xrs3 (l = 55.3 um) as seven series segments. Each segment of res_high_po carries its own contact heads in the model, so the extracted resistor was about 13% above the schematic's single device, the node-A sinks ran above their design current, and the supply current rose from 2.60 to 2.73 mA at tt. The slow CMFB path then sat near the end of its range, and mismatch pushed some samples past it. A schematic with xrs3 in the same seven segments showed the same errors, which confirmed the cause.

Fix: xrs3 is now 25 units of the sink resistor xr61 (1.41/3.3) in series, in the schematic and the layout alike, and the sink diode is 20/1 fed with 10 uA, so the 1:25 ratio holds with every head counted and at every corner. The samples now read 0.5 to 2.9 mV with the amp extracted.

Headroom replicas
-----------------

The first replicas in the ``headroom`` bench took their sizes from ``.param`` expressions. Their VDSAT then differed from the amp's devices by up to 2.4 mV (xm12 and xm13), because l = 0.25 um lies on a model bin edge and an expression rounds to the other bin than a literal does. The replica sizes are now literal device lines copied from the amp, and a test checks that they still agree with spice/amp.spice. With that, the replica VDS and VDSAT equal the amp's own to six digits at ss, at vcm 0.9 and 0.75 V (``signoff sim signoff/filter.toml headroom --corner ss --schematic``, both probed).

Zero-area capacitor in the integrator bench
-------------------------------------------

The ``integrator`` bench first placed the code's units as a capacitor of their own beside the fixed plates. At code 0 that device had no area, and the kit's mismatch term, which divides by the square root of the area, stopped ngspice with ``c = -nan``. The feedback capacitor is now one device per side with the area of the fixed plates and the code's units together, which the kit's MIM model treats the same way.

Amp fit past the loop band
--------------------------

The model first fitted each loaded amp from 1 kHz to 5 GHz with one zero and three poles, and the fit failed with a negative DC gain (tt, working deck of the loaded amp). Above about 300 MHz the drawn amp has more poles and zeros than that form holds. Its phase runs on to -340 degrees while its gain levels off near -29 dB. The fit now stops at 200 MHz, twice the highest loop crossover, where it meets the measured gain within 0.1% at tt in the same deck.

Third amp pole out of the fitted band
-------------------------------------

At ss_lowrc the three-pole fit of OTA1 placed its third pole in the right half plane at about 1.9 GHz, and the ``model`` bench stopped. There p2 and p3 are real and p3 lies far beyond 200 MHz, as (31) of Appendix A has it for a large gm7, so the band cannot show it. The model now falls back to two poles when the three-pole fit fails, and a test gives it such a response.

Model bench decks
-----------------

The first decks of the ``model`` bench lost their noise runs and grids. A .noise analysis runs nothing once a save list is set, so the filter deck now runs it before the ac sweeps. The noise spectrum is not the current plot after .noise, so the decks step back to it with ``setplot previous``. ngspice 45 spreads an ac decade sweep evenly onto its stop frequency while .noise keeps the exact decade step, so the readers check each file against the grid of its own analysis.

Amp layout script
-----------------

- Tcl divided integers as integers, so every finger and resistor segment came out a whole micron long. The script now divides in floating point.
- The generator's guard-ring contacts on all four sides broke mcon.2 at the ring corners and left metal1 gaps on the narrow xmbc2. Only the bottom side keeps the generator's contacts, and the script draws the other joints.
- The MIM generator's metal4 in the cell holds only slivers and the bottom-plate strip, so the first cut tied ``sense`` to the wrong plate. The top plate is now taken from the capacitor's contact area.
- Metal3 must keep 1.34 um from a MIM and 1.2 um from its bottom plate (capm.11, capm.2b). The via of ``sense`` above xcra and xcrb was moved out.
- Vias went missing where a column met a track drawn later, and cross-row alignments broke after a resize. Vias are now placed whichever is drawn first, and the script stops on any wire piece that joins fewer than two points.
- Magic exits 0 when the script fails, so ``make layout`` deletes the GDS first and requires a new one.
- Drain and source metal on the same finger end gave 98 fF at node A, 172 fF at node B and 118 fF at each output (extracted). Tapping them at opposite finger ends brought these to 66, 132 and 101 fF.


Resistor ratios under mismatch
------------------------------

The first drawn row, of units w = 1.41 um wide, missed the ``ratio_match`` row of ``signoff/resistors.toml``. Its ten fixed-seed samples at tt read 0.64 to 1.47% of worst ratio error against 0.55% (extracted row, ``signoff run signoff/resistors.toml``), with the largest error on r1/r3. Without mismatch every ratio lies within 0.1% of its design value at all five corners.

The kit gives each res_high_po contact head a spread of 6.3%/sqrt(w) and the body 2.06%/sqrt(w l), so at w = 1.41 a head of about 220 Ohm spreads by 12 Ohm, more than the 9 Ohm of a 5 um body. The interleaved row has 21 units in each half, and every unit brings its own heads, so the six ratio errors spread by 0.41 to 0.71% (one sigma over the ten samples). The same bench and seeds on the previous network, one device for each resistor, spread by 0.46 to 0.68% and read 0.48 to 1.21% of worst ratio error (``signoff sim`` on a copy of the block with those devices, schematic). Neither arrangement meets the row, so the limit is out of reach at this width. Wider units of the same values lower the spread of a unit to about 0.4 times at w = 2.85 and 0.2 times at w = 5.73, at four and sixteen times the resistor area and substrate capacitance.

The second attempt keeps the row of 21 units a half, with its order and dummies, and widens every unit to w = 5.73 um (about 1.5 kOhm at l = 23.76 to 25.29 um). A head there is about 59 Ohm and spreads by about 1.5 Ohm, less than the body of a unit. The same ten samples read 0.10 to 0.25% of worst ratio error, and 0.010% without mismatch at tt (``signoff run signoff/resistors.toml``, extracted row). The row is met. The drawn row grew from 2,623 to 12,824 um2. W = 2.85 um was not tried, because the hand estimate put its worst sample near 0.58%.

Output noise after widening the resistors
-----------------------------------------

The units of w = 5.73 um lifted the output noise at ss, 85 C from 99.89 to 100.14 uVrms (``noise`` bench, every leaf extracted), over the 100 uVrms stretch row. The model, which carries the resistors' values but not their capacitance to the substrate, rose only from 99.85 to 99.91 uVrms. A unit of w = 5.73 um carries about 15.7 fF to the substrate against 1.0 fF at w = 1.41 um, and the part of it that sits on the summing nodes raises the noise gain of OTA1's input noise. Lowering Rq by 1% to cut the peaking left the noise at 100.15 uVrms and lowered the corner by 0.9%, so it was dropped.

Fix: the node-A sink resistors xr61 and xr62 went from l = 3.3 to 4.3 um (1.04 to 1.27 kOhm), with the 25 units of the sink bias chain alike. The resistor then sets more of the sink's noise current, and the noise at ss, 85 C is 99.17 uVrms. The sink keeps 0.46 V of VDS against 0.07 V of VDSAT at ss, -40 C, 1.62 V, and the PMOS cascode of the sink bias keeps 0.19 V against 0.06 V (schematic operating point). The margins and the corner moved by 0.1 degrees and 0.01% or less on the schematic.

Bank capacitance after drawing
------------------------------

The first extraction of the drawn bank carried about 118 fF more between sum and out than its schematic at code 12, which lowered every corner by about 0.6% and would have moved the code that the trim chooses at tt. Top-plate contacts over the whole plate had first made Magic count the metal 4 over each bottom plate as 350 fF more between sum and out; they are now narrow strips. The fixed plates then went from 21.5 to 21.33 um, which brings the extracted bank at code 12 to 9.469 pF against the schematic's 9.466 pF (``capbank`` bench and working decks of the extracted bank).

Planted faults after drawing
----------------------------

With the bank drawn, the filter simulates its extraction, so the two planted bank faults, which patched only spice/capbank.py, no longer changed any filter figure. The msb fault now halves bit 4 in the netlist and in the drawn array alike and remakes the layout, and the filter's trim_monotonic row catches it. The gate-drive fault, whose wiring the bank's script does not take from the netlist, was at first caught only by the bank's own LVS. It now exchanges the two gate drives in the netlist and in the drawing alike, so the match passes and the bank's span row catches it.

Free-place searches in the layout scripts
-----------------------------------------

The amp's script moved an m3 column to the nearest free place when the wanted one was taken, and the bank's script moved each switch riser right until it was clear. Both searches were replaced by the places they found, which a print of every move showed to be two amp columns (steer and steerref in the input row's gaps, 1.1 um off the middle) and no bank riser. The drawn amp and bank pass DRC and LVS with the places written out.

Trim runs past signoff's time-out in CI
---------------------------------------

The first ``.ci/run`` with the macro's configuration ran ``signoff/filter.toml`` and ``signoff/macro.toml`` side by side, each on every core, so sixteen simulations shared eight cores. All ten trim runs (five corners each, binary search) were still going after signoff's 30 minutes and gave no figure, so both configurations failed their trim and code rows, and CI took 39 minutes. Every other row passed.

Fix: the trim search now starts at the design code and predicts the code from that capture, which takes two to four 2.0 MHz captures in place of five or six. The macro's configuration runs its trim at tt alone, and ``make macro-trim`` runs the other four corners outside CI. ``.ci/run`` gives each configuration that runs beside another a share of the cores (``-j``), so that no run waits on a shared core.

Fourth order's trim past the time-out at low passives
-----------------------------------------------------

The first trim of the fourth order at ss_lowrc passed signoff's 30-minute time-out after 2.0 MHz captures at codes 12, 21, 23 and 30 (trim bench, every leaf extracted, two runs on two cores). Two causes added up. The first prediction was a straight line through -3 dB with the slope of a Butterworth response there; at low passives the fourth order's gain at the design code is only 0.23 dB below its passband, high on its knee, where that line predicted code 21 for an answer at 31, and the search then kept within two codes of that prediction. And each capture was long: six periods after 3 us on a 1 ns grid at 2.0 MHz and two periods after 10 us at 100 kHz, four to six minutes each on the extracted fourth order.

Fix: the first prediction now inverts the Butterworth magnitude of the filter's order, the corner that a response with the captured gain would have, and moves it by the known step per code. At ss_lowrc it goes from code 12 straight to code 31. Each capture now settles 2 us and fits two periods at 2.0 MHz on a 2 ns grid, and settles 3 us and fits one period at 100 kHz on a 20 ns grid, which read within 0.0003 dB of the longer captures, and the bench's decks solve with KLU, which gives the same gains in about half the time. In the CI run of 5688a46 the fourth order's trim at ss_lowrc took three 2.0 MHz captures and 336 s, its other trims two captures and 247 to 257 s, and the second order's trims two captures and 94 to 103 s, against 457 to 735 s in the CI run before (every leaf extracted).

Fourth order's attenuation at low passives, -40 C
-------------------------------------------------

At ss_lowrc, -40 C the fourth order trimmed at 27 C stands at 2.028 MHz, and its attenuation at 4.0 MHz read 22.92 dB against the project's 23 dB (response bench, every leaf extracted). The sections' Q is lowest there: the middle node peaks 2.53 dB against 3.00 dB at tt, so biquad A's Q is about 1.22 for 1.31. Code 31 puts every bank switch in series with its capacitor, and at ss, -40 C and 1.62 V their phase lead is largest. At high passives and 85 C (code 0) the Q is highest and the response peaks most (0.102 dB against 0.2 dB). Code 31 is also the end of the range, so a corner that rises at that code cannot be trimmed back.

The attempts, each on the extracted leaves (response bench at ss_lowrc and ff_highrc, codes of ``benches/code4.spice``):

1. The first build, 1/Q_set = 1/Q + 0.081 in both rows and R = 8.085 kOhm: 22.92 dB, peaking 0.102 dB.
2. Biquad B's Q lifted 2% (0.04 in place of 0.081): the corner at code 31 rose to 2.052 MHz, and the attenuation fell to 22.80 dB. With R raised 1.2% to 8.180 kOhm to hold the corner, it read 23.20 dB, but the peaking at ff_highrc rose to 0.227 dB, over its row. Biquad A's Q lowered as well (0.10 and 0.11) read 23.18 and 23.27 dB, but with the corner at code 31 fallen to 1.999 and 1.989 MHz, where the 27 C trim would choose a lower code; scaled to a corner of 2.028 MHz with the slope of a fourth-order Butterworth response at twice its corner (34.6 dB per unit of ln f, a hand estimate), that is 22.7 and 22.6 dB, so it was dropped.
3. Between the two: biquad B at 0.055 with R = 8.142 kOhm read 23.08 and 0.182 dB, and at 0.062 with R = 8.126 kOhm 23.04 and 0.160 dB.

Fix: biquad B takes 0.062 and R = 8.126 kOhm, which parts the two rows' margins evenly. The trim still chooses codes 12, 31 and 0, the corner at tt is 1.9958 MHz and the planted Rq fault peaks 0.36 dB at tt. A wider margin on both rows needs a smaller spread of Q over the corners, which means lower switch resistance in the banks or more bandwidth in the amps; neither is part of this revision.
