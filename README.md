# PauBasebandTrim

PauBasebandTrim is a hard macro on SKY130 (sky130A) for the baseband of a low-IF radio receiver. It is a fully differential second-order Butterworth low-pass filter (Q = 0.707) built as an active-RC Tow-Thomas biquad, and production trim sets its -3 dB corner to 2.0 MHz with a 5-bit code on pins. Each of its two OTAs is a two-stage amplifier whose Miller capacitors return through the common-gate cascode of the first stage (Ahuja compensation). The input pair drains into that cascode's source, which makes the amp the folded arrangement of Section II-C of "Miller Compensation Using Current Buffers in Fully Differential CMOS Two-Stage Operational Amplifiers". Its gain keeps a right-half-plane zero, at 243 to 307 MHz, three or more times the loop crossovers.

The macro has no logic. The trim code is static on pins and the trim search runs on the tester, so there is no logic testbench, reset test or digital flow, and signoff reports its logic checks as not applicable. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 inp ─R1─┬──────────────┐            ┌─R2─┬──────────────┐
 (1 kΩ   │  C1 bank, Rq │            │    │  C2 bank     │
  source)│  ┌──┴──┐     │            │    │  ┌──┴──┐     │
         └──┤ A1  ├─────┴── o1 ───────┘    └──┤ A2  ├─────┴── out (2 pF)
            └──┬──┘  (lossy integrator)       └──┬──┘  (integrator)
               │   ◄──────────── R3, wires crossed ─────────────┘
   amp = OTA + CMFB + Cc        bias: iref ─► ib1, ib2        d[4:0] ─► 4 banks
```

## Results

Every figure below is from the `signoff run` of each configuration in `.ci/run` on a clean clone of this revision. In `signoff/filter.toml` every leaf (amp, capacitor bank, resistors and bias tree) is extracted from its layout (capacitance only), and the levels above them, `network` and `filter`, are schematics. The loop bench adds the capacitance that the drawn top puts on the nets between the leaves (`spice/wiring.spice`). The rows of `signoff/macro.toml` run on the whole macro extracted flat. The model rows compare the Python model, fed from block runs of the same netlists, with the transistor filter. Each figure is the worst of five corners: tt (1.8 V, 27 C), ss (1.62 V, -40 C, resistors and capacitors high), ff (1.98 V, 85 C, low), and the passive crossings ss_lowrc (ss, 1.62 V, -40 C, low) and ff_highrc (ff, 1.98 V, 85 C, high). Each corner runs at the code that the 27 C trim chooses for its passives (0 high, 12 typical, 31 low).

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| Corner at the design code, typical | 1.94 to 2.06 MHz | 2.0067 MHz | tt | extracted leaves | met |
| Corner after trim at 27 C | 1.94 to 2.06 MHz | 1.9883 to 2.0134 MHz | ff_highrc, ss_lowrc | extracted leaves | met |
| OTA1 in-loop phase margin | at least 55 deg | 69.0 deg | ss_lowrc | extracted leaves, top's wire loads | met |
| OTA2 in-loop phase margin | at least 55 deg | 63.3 deg | ss_lowrc | extracted leaves, top's wire loads | met |
| OTA1 common-mode loop phase margin | at least 45 deg | 61.1 deg | ss_lowrc | extracted leaves, top's wire loads | met |
| OTA2 common-mode loop phase margin | at least 45 deg | 59.6 deg | ss_lowrc | extracted leaves, top's wire loads | met |
| Output common-mode error, 1 Vppd | at most 20 mV | 0.09 mV | ss | extracted leaves | met |
| Output common-mode error, 10 mismatch samples | at most 20 mV | 2.6 mV | tt | extracted leaves | met |
| Passband gain at 100 kHz | 0 ± 0.3 dB | -0.210 dB | ss_lowrc | extracted leaves | met |
| HD3, 1 Vppd at 500 kHz | at most -60 dBc (stretch -70) | -92.6 dBc | ff_highrc | extracted leaves | met, stretch met |
| Output noise, 10 kHz to 2 MHz at 85 C, from .noise | at most 150 µVrms (stretch 100) | 99.2 µVrms | ss | extracted leaves | met, stretch met |
| Supply current, idle | at most 3 mA at tt | 2.51 mA | tt | extracted leaves | met |
| Start-up, common mode within 20 mV | at most 10 µs | 4.90 µs | ff_highrc | extracted leaves | met |
| Input-pair headroom at 1.62 V, ss, -40 C | at least 50 mV | 140 mV | ss | extracted leaves | met |
| Trim code (project rows) | 12 at tt, 0 at high and 31 at low passives | 12, 0, 31 | | extracted leaves | met |
| Amp phase margin in an integrator, amp alone | at least 55 deg | 65.4 deg | ff | extracted amp | met |
| Model corner against the transistors, at the trim code | at most 2% | 0.474% | ss | model against extracted leaves | met |
| Smallest fall of the model's corner from one code to the next (project row) | at least 0.5% | 1.201% | ss_lowrc | model | met |
| Largest fall of the model's corner from one code to the next (project row) | at most 3% | 2.522% | ss_lowrc | model | met |
| Resistor ratios over ten mismatch samples (project row) | at most 0.55% | 0.247% | tt | extracted resistors | met |
| Corner at the design code, typical (project row) | 1.94 to 2.06 MHz | 2.0056 MHz | tt | flat-extracted macro | met |
| Corner after trim at 27 C and its code (project rows) | 1.94 to 2.06 MHz, code 12 | 2.0061 MHz, code 12 | tt | flat-extracted macro | met |
| Peaking above the 100 kHz gain (project row) | at most 0.2 dB | 0.078 dB | ff_highrc | flat-extracted macro | met |
| Passband gain at 100 kHz (project row) | 0 ± 0.3 dB | -0.210 dB | ss_lowrc | flat-extracted macro | met |
| Output common-mode error, 1 Vppd (project row) | at most 20 mV | 0.09 mV | ss | flat-extracted macro | met |
| Output noise at 85 C (project rows) | at most 150 µVrms (stretch 100) | 99.2 µVrms | ss | flat-extracted macro | met, stretch met |

The loop-gain crossovers lie at 47 to 76 MHz and the differential gain margins at 8.6 to 10.7 dB in the same run. The noise stretch row of 100 µVrms is met at every corner (93.8 to 99.2 µVrms), with 0.8% to spare at ss, on the leaves and on the flat macro alike. The resistor units of 5.73 µm, which meet the ratio row, cost 0.25 µVrms of noise at ss, and the node-A sinks' larger degeneration took back 1.0 µVrms (design review L6). The model now reads the corner up to 0.47% off the transistors, against 0.094% with the resistor units of 1.41 µm. It carries the resistors' values but not their capacitance to the substrate, which is about fifteen times larger at 5.73 µm.

`make macro-trim` runs the trim on the flat macro at the other four corners, outside CI for its time. On this revision it chose code 0 at ss (1.9906 MHz) and ff_highrc (1.9869 MHz) and code 31 at ff (2.0113 MHz) and ss_lowrc (2.0124 MHz), the codes of the map, with two 2.0 MHz captures at each (`signoff sim signoff/macro.toml trim --corner ss,ff,ss_lowrc,ff_highrc -j 4`, about 2 minutes on 4 cores).

`.ci/run` on a clean clone of this revision, with an empty HOME and a read-only copy of the shared folder beside it, passed in 26.3 minutes on 8 cores (1575 s). `signoff/filter4.toml`, on four cores, ended last; `signoff/filter.toml`, on three, ended at 21.6 minutes; and the macro and the leaves, one after another on the last core, at 14.7 minutes. Every figure in the tables below was the same in the run of 5688a46, whose circuits, benches and trim procedure are those of this revision, and which passed in 21.3 minutes on the same machine; every configuration of the later run took 25 to 60% longer with the same figures, and the commits between the two change no deck or netlist. Its last lines:

| Configuration | Last line |
|---|---|
| tests | `448 passed` |
| signoff/amp.toml | `SIGNOFF PASS amp: 6 passed; not applicable: lef, rebuilt, goals` |
| signoff/bias.toml | `SIGNOFF PASS bias: 5 passed; not applicable: lef, rebuilt, goals, faults` |
| signoff/bias4.toml | `SIGNOFF PASS bias4: 5 passed; not applicable: lef, rebuilt, goals, faults` |
| signoff/capbank.toml | `SIGNOFF PASS capbank: 6 passed; not applicable: lef, rebuilt, goals` |
| signoff/filter.toml | `SIGNOFF PASS filter: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` |
| signoff/filter4.toml | `SIGNOFF PASS filter4: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals` |
| signoff/macro.toml | `SIGNOFF PASS macro: 6 passed; not applicable: rebuilt, goals, faults` |
| signoff/resistors.toml | `SIGNOFF PASS resistors: 5 passed; not applicable: lef, rebuilt, goals, faults` |
| signoff/resistors_a.toml | `SIGNOFF PASS resistors_a: 5 passed; not applicable: lef, rebuilt, goals, faults` |
| signoff/resistors_b.toml | `SIGNOFF PASS resistors_b: 5 passed; not applicable: lef, rebuilt, goals, faults` |

`signoff/pending`, which CI prints, is empty: every row of the specification and of the project is met and every cell and fault is built. No release run was made of this revision. The last release runs, of an earlier revision with only the amp drawn, ended `SIGNOFF PASS` for both the filter and the amp.

## Layout

Every leaf is drawn by a short Magic script from the kit's device generators and signed off alone in a configuration of kind analog, with KLayout's and Magic's DRC, netgen's LVS and one row on the block. `layout/filter.tcl` places the drawn leaves and wires them into the macro `filter`, which `signoff/macro.toml` extracts flat and matches against the schematic hierarchy. `make layout` builds the four leaves, the macro and its LEF abstract. Every row of `signoff/filter.toml` simulates the leaves' extractions (capacitance only), and the rows of `signoff/macro.toml` simulate the whole macro extracted flat.

| Block | Script | Configuration | Area | Its own rows |
|---|---|---|---|---|
| amp | layout/amp.tcl | signoff/amp.toml | 44,355 µm² | phase margin closing an integrator, at least 55 deg (locked) |
| capbank | layout/capbank.tcl | signoff/capbank.toml | 21,612 µm² | capacitance at code 31 over code 0, at least 1.654 |
| resistors | layout/resistors.tcl | signoff/resistors.toml | 12,824 µm² | worst of Rq/R2, R3/R2 and R1/R3 over ten mismatch samples, at most 0.55% |
| bias | layout/bias.tcl | signoff/bias.toml | 1,257 µm² | each output current against twice iref, within 5% |
| resistors_a, resistors_b (fourth order) | layout/resistors_a.tcl, resistors_b.tcl, through layout/resistors.tcl | signoff/resistors_a.toml, signoff/resistors_b.toml | 13,460 and 11,625 µm² | ratio errors as the resistors' row, at most 0.55% |
| bias4 (fourth order) | layout/bias4.tcl, through layout/bias.tcl | signoff/bias4.toml | 2,086 µm² | each of four outputs against twice iref, within 5% |
| filter (macro) | layout/filter.tcl | signoff/macro.toml | 308,585 µm² (508 × 607.45 µm) | corner, trimmed corner, trim codes, peaking, passband gain, common-mode error and noise on the flat extraction |

The amp's extraction puts about 105 fF on each node A, 243 fF on each node B and 171 fF on each output. The bank's extraction puts about 104 fF from `sum` to `vdd`, the switch well's junction, which Magic reads about three times lower than the kit's diode model gives. The bank's fixed plates are 21.33 µm so that its extraction holds the schematic's capacitance at code 12. The resistor units are 5.73 µm wide, because at 1.41 µm the kit's mismatch of the contact heads gave ratio errors of up to 1.47% against 0.55% (Design review, L3).

The macro stacks A1, its two banks, the resistor row, the second pair of banks and A2 from bottom to top. The second loop is the first turned 180 degrees about the middle of the resistor row, so both loops see the same wiring, and the bias tree sits east of the row. The two halves of each differential net run mirrored about the vertical centre line. The supplies are metal4 rails on both sides joined by metal5 straps along the top and bottom edges. The code lines come in on the west edge, cross the resistor row on metal5 and run down metal4 trunks on both sides to the four banks. Every pin is on metal5 at the edge (datasheet, Pins). Magic's antenna check (`make antenna`, run by `.ci/run`) finds no violation. Magic's LEF leaves the metal5 via pads next to each pin under neither a pin nor an obstruction, so `layout/lef_pins.py` adds each such piece to the pin that it touches.

The top adds about 38 to 42 fF to each summing node, 75 to 80 fF to each output of A1, 99 fF to each output of A2 and 105 to 156 fF to `vcm`, `ib1` and `ib2` (`signoff extract signoff/macro.toml filter`, less the leaves' own extractions). LVS refuses ideal capacitors in the schematic that the macro is matched against, so these loads are not in `spice/network.spice` or `spice/filter.spice`. `spice/wiring.spice` holds them, and the loop bench, which rebuilds the top to cut the amps' outputs and cannot run on the flat macro, adds them. Every other figure of the top's wiring comes from `signoff/macro.toml`.

![macro layout](doc/filter_layout.png)

## Verification

The benches are plain ngspice decks in `benches/`, except the trim search, which is a command bench (`python3 -m trim.bench`). signoff supplies the models, corner, temperature and mismatch seed. Every deck drives 1 Vppd through 1 kΩ per leg, loads each output with 2 pF, feeds `iref` from a current source and the code pins through 1 kΩ, and runs at the code that the 27 C trim chooses for the corner's own passives (`benches/code.spice`). Every deck that starts from an operating point measures nothing unless both output common modes lie within 20 mV of `vcm`, because the filter has a second DC state with its outputs near ground; the transient decks read this at their own first sample. Every deck but the noise decks solves with KLU (`.option klu`), which gave the same figures as ngspice's default solver on the extracted filters (gains to 1e-8 dB, margins to 0.001 degrees) in about half the time. The noise decks keep the default solver, because KLU breaks .noise in this ngspice (Tool notes, section ngspice).

| Bench | Analysis | Figures |
|---|---|---|
| response | ac | `fc_mhz`, the -3 dB corner relative to 100 kHz, and `peaking_db`, the largest gain above it |
| loop | ac, double injection, with the top's wire loads of `spice/wiring.spice` | `ota1_pm_deg`, `ota2_pm_deg`, `ota1_cm_pm_deg`, `ota2_cm_pm_deg`, with crossovers and gain margins |
| tone | tran, 100 kHz, one period after 3 µs | `gain_db` from the source EMF, `cm_error_mv` of both amps |
| hd3 | tran, 500 kHz, 2 ns grid | `hd3_dbc` over two whole periods after 3 µs |
| noise | .noise | `out_uvrms`, differential, 10 kHz to 2 MHz |
| powerup | tran from every node at 0 V | `settle_us`, `idd_ma` |
| headroom | op, ss only | `margin_mv`, how far `vcm` can fall in 10 mV steps before a device of either input pair, its tail, the CMFB amplifier or the PMOS gate stack (xmbp, xmbc, the fixed and steered loads) leaves saturation |
| trim | command | `fc_mhz` and `code`, the code that the tester's search chooses at 27 C and the corner there |
| model | command | `fc_error_pct`, the model's corner against the transistor filter's at the trim code, `step_min_pct` and `step_max_pct` over the 32 codes, and the model's noise beside .noise |
| noise_split | command, not a sign-off row | the output noise of .noise by device group (each amp's pair, loads, sinks and the rest, each resistor pair, the switches, the source), whole and flicker, with `make noise-split CORNER=ss` at 85 C on the amp's schematic |
| integrator | ac, double injection, `signoff/amp.toml` | `pm_deg` of one amp closing A2's integrator alone, with crossover and gain margin |
| resistors | op, `signoff/resistors.toml` | `ratio_error_pct`, the worst error of rq/r2, r3/r2 and r1/r3 against their design values in either half, each resistor between its own ideal sources |
| powerup_high | tran from every node at vdd, not a sign-off row | `settle_us` |
| powerup_late | tran, `vcm` and `iref` 5 µs after the supply, not a sign-off row | `settle_us` from their arrival |
| stepcheck | tran, not a sign-off row | overshoot and rise time of a 1 mV step at OTA1's output pins (`make stepcheck`) |

The headroom bench cannot read the amp's devices once the amp is extracted, because the extraction renumbers them. It places a replica of each watched device in the deck, with its terminals copied from the amp's nets by controlled sources that load nothing, and reads VDS and VDSAT from the replica. The replicas must follow the sizes in `spice/amp.spice`, which `tests/test_bench_copies.py` checks.

The codes that `benches/code.spice` gives each corner (0 at high passives, 12 at typical, 31 at low) are held by the rows `code_typical`, `code_high_passives` and `code_low_passives` on the trim bench's `code`, so a design change that moves the trim's choice fails CI.

The loop bench cuts each amp's outputs at its pins inside the closed filter, with a series voltage source and a shunt current source on each output, injected in antiphase for the differential loop and in phase for the common-mode loop. The return ratio is T = (Tv Ti - 1)/(Tv + Ti + 2), and the margin is 180 degrees plus the wrapped phase of T at its last unity crossing. OTA1's return ratio is negative at DC, because with its output cut the rest of the filter forms a positive loop through OTA2, while OTA2's is positive. The bench checks both signs and prints no margin when one is wrong.

## Model

The model in `model/` solves the biquad of `spice/network.spice` by nodal analysis. Each amp is its gain under its own filter load (DC gain, one zero and three poles fitted from 1 kHz to 200 MHz, in the form of Appendix B of the reference above), with its input capacitance and output impedance. Each bank is its series capacitance, switch resistance and two shunt capacitances at 2 MHz, and the resistors are the kit's at the corner. The `model` command bench (`python3 -m model.bench`) makes those block runs through signoff's netlists at each corner, runs the transistor filter at the trim code and at codes 0, 12 and 31, and prints both. It predicts the corner at all 32 codes and splits the output noise into the resistors and switches, each amp and the 1 kΩ source. `tests/test_model.py` checks it against ideal amplifiers (ω0 and Q exactly), a hand-solved amp with a pole and a zero, and known fits, and `tests/test_model_blocks.py` checks the bench's readers.

## Trim procedure

The tester drives 1 Vppd through 1 kΩ and fits a sine at the known frequency over whole periods after settling. It measures the gain at 100 kHz first and rejects the part outside 0 ± 0.3 dB. Each gain at 2.0 MHz is then taken relative to it. The first 2.0 MHz capture is at the design code (12). Its gain gives the corner that a Butterworth response of the filter's order would have with that gain, and that corner with the known step of about 1.7% per code predicts the code, and further captures at the predicted code and its neighbours find the two adjacent codes either side of -3.01 dB (more code, more capacitance, lower corner) and keep the nearer. Where a capture shows that the prediction was off, the next prediction takes the step per code that the last two captures show, and the search bisects what is left if the gains do not fall with the code. It never captures a code twice. At the ends of the range it may stop on code 0 or 31 without a crossing. The part passes only if its final relative gain lies within the ±3% corner of a Butterworth response of the filter's order, -10·log10(1 + (2.0 MHz/f)^(2n)) at 1.94 and 2.06 MHz, which is -3.28 to -2.76 dB for the second order and -3.57 to -2.53 dB for the fourth. A missing, empty, short, clipped (within 0.1 V of a rail, or a fit residual above 2% of the tone) or non-finite capture raises an error. Each 100 kHz capture settles 3 µs and fits one period, and each 2.0 MHz capture settles 2 µs and fits two, ten times the slowest decay of either order (the fourth order's Q = 1.31 section, 0.21 µs); on captures of the fourth order at ss_lowrc these read within 0.0003 dB of captures three times as long.

For every response that falls with the code the search keeps the code that a binary search keeps. `tests/test_search_captures.py` compares both on 312 synthetic responses of both orders, with predictions off by up to two codes either way, steps per code of 1.2 to 2.5% and both ends of the range, and a response with two crossings is the one case where they differ. In the CI run of this revision it took two 2.0 MHz captures at every corner of the second order and on the flat macro, and two on the fourth order at tt, ss and ff_highrc and three at ss_lowrc (trim bench), against five or six for a binary search, so the tester takes three captures per part of the second order and three or four of the fourth, the 100 kHz capture included. Each search ended on two adjacent codes either side of -3.01 dB or on an end code with no crossing beyond it, which a binary search on the same part would also keep; no binary search was run on the transistor filter. A response that does not fall with the code can take more captures than a binary search (7 for a flat one).

## Fourth order

The fourth-order filter `filter4` (`spice/filter4.spice`) has the pins and operating conditions of the second order and takes the same code and trim procedure (order 4). It cascades two Tow-Thomas biquads of the same drawn leaves, with all eight banks on the one code, so both sections move together with the code.

```
 inp ─► biquad A (Q 1.3066) ─► midp/midn ─► biquad B (Q 0.5412) ─► out
        A1a, A2a, network_a                  A1b, A2b, network_b
        resistors_a: R1 = R − 1 kΩ           resistors_b: R1 = R
   bias4: iref ─► ib1..ib4        d[4:0] ─► 8 banks
```

The high-Q section comes first, so the low-Q section filters its peaked noise. R2 = R3 = R = 8.126 kΩ in both rows. Each Rq is set for 1/Q_set = 1/Q + d, which carries the amps' excess phase: d = 0.081 for biquad A, read from the second order's own peaking (0.054 dB, Q about 0.75 for 0.707), and 0.062 for biquad B (Rq = 1.1815·R and 0.5236·R). The sections' Q is lowest at low passives and -40 C, where code 31 puts every bank switch in series with its capacitor, and highest at high passives and 85 C; biquad B's smaller term parts the margins of the attenuation row (lowest at ss_lowrc) and the peaking row (highest at ff_highrc) evenly, and R holds the trim codes where they were (Design failures, Fourth order's attenuation at low passives, -40 C). Without the term biquad A's Q rises and the response peaks 0.36 dB at tt. `resistors_a`, `resistors_b` and `bias4` are drawn by `layout/resistors.tcl` and `layout/bias.tcl` from their own netlists and signed off alone (`signoff/resistors_a.toml`, `signoff/resistors_b.toml`, `signoff/bias4.toml`). The fourth order has its own code map, `benches/code4.spice` (12 at typical, 0 at high and 31 at low passives).

Its configuration, `signoff/filter4.toml` (kind models, every leaf extracted, corners tt, ss, ss_lowrc and ff_highrc), runs in `.ci/run` beside the second order's and ends `SIGNOFF PASS`. Its limits are the project's, each with a comment that says where it comes from. The noise at 85 C was worst at ss in the first runs (130.3 µVrms against 129.4 at ff_highrc), so ss is a corner of every row. `make filter4` runs it alone, and `make sim CONFIG=signoff/filter4.toml BENCH=loop CORNER=ss_lowrc` one bench at one corner. The planted fault `tests/faults/filter4_rq_no_excess_phase.patch` sets biquad A's Rq to 1.3066·R in the netlist and the drawing; the peaking row catches it at three of the four corners (0.15 to 0.52 dB). The figures below are from that CI run, every leaf extracted, with the wire loads that the second order's drawn top puts between its leaves (`spice/wiring.spice`) on each biquad of `spice/filter4.spice`. No figure comes from the model, which does not cover the fourth order yet. The fourth order's model, its datasheet section and its drawn top come later.

| Row (project's) | Limit | tt | ss | ss_lowrc | ff_highrc |
|---|---|---|---|---|---|
| Corner at the design code 12 | 1.94 to 2.06 MHz | 1.9958 MHz | | | |
| Trim code and trimmed corner at 27 C | 1.94 to 2.06 MHz | code 12, 1.9960 MHz | code 0, 1.9856 MHz | code 31, 1.9965 MHz | code 0, 1.9804 MHz |
| 2.0 MHz captures of the trim search | | 2 | 2 | 3 | 2 |
| In-loop phase margin, worst of four amps | at least 55 deg | 69.0 deg | 71.8 deg | 63.5 deg | 70.8 deg |
| Common-mode loop margin, worst of four amps | at least 45 deg | 64.9 deg | 67.8 deg | 59.6 deg | 68.8 deg |
| Passband gain at 100 kHz | 0 ± 0.3 dB | -0.007 dB | +0.097 dB | -0.229 dB | +0.156 dB |
| Output common-mode error, 1 Vppd | at most 20 mV | 0.024 mV, 4.26 mV over ten mismatch samples | 0.089 mV | 0.062 mV | 0.022 mV |
| Attenuation at 4.0 MHz | at least 23 dB | 24.32 dB | 23.70 dB | 23.04 dB | 26.09 dB |
| Peaking above the 100 kHz gain | at most 0.2 dB | 0.066 dB | 0.080 dB | 0.000 dB | 0.160 dB |
| HD3, 1 Vppd at 500 kHz, output | at most -60 dBc (stretch -70) | -99.7 dBc | -94.0 dBc | -104.9 dBc | -87.9 dBc |
| HD3 of the middle node at its largest gain | at most -60 dBc | -84.0 dBc at 1.66 MHz | -80.4 dBc at 1.69 MHz | -91.1 dBc at 1.71 MHz | -77.6 dBc at 1.59 MHz |
| Output noise, 10 kHz to 2 MHz at 85 C | at most 150 µVrms | 127.1 µVrms | 130.3 µVrms | 124.7 µVrms | 129.5 µVrms |
| Supply current, idle | at most 6 mA at tt | 4.99 mA | 4.52 mA | 4.52 mA | 5.30 mA |
| Start-up, every amp within 20 mV | at most 10 µs | 4.34 µs | 3.51 µs | 3.39 µs | 4.94 µs |

The tightest rows are the attenuation at ss_lowrc, taken at -40 C, where the part trimmed at 27 C stands at 2.028 MHz with its sections' Q lowest (0.04 dB of margin), and the peaking at ff_highrc (0.04 dB of margin). The loop crossovers lie at 14 to 76 MHz and the gain margins at 8.6 to 23.2 dB, common-mode loops included. A part of the fourth order takes one capture at 100 kHz and two or three at 2.0 MHz on the tester.

## Set-up

Two commands do everything on a fresh machine of this kind (the tools below must be on it):

```
make test      # tests of the trim procedure (creates build/venv with numpy and pytest)
make signoff   # builds the layouts, then signoff run on every configuration in signoff/
```

The filter's rows run on the drawn leaves and the macro's rows on the whole macro, which `make layout` builds from their scripts into `build/layout/`, with the LEF abstract in `build/lef/`. `.ci/run` runs the tests, builds the layouts, runs the antenna check, prints `signoff/pending`, compares the locked limits with `signoff lock` and runs `signoff run` on every configuration in `signoff/`: `signoff/filter4.toml` on four cores and `signoff/filter.toml` on three side by side, and the macro and the leaves one after another on the last core. One bench at one corner runs with `make sim BENCH=tone CORNER=ss`, and `make noise-split CORNER=ss` prints the output noise by device group at 85 C. `make crossings` (leaves extracted) and `make crossings-schematic` run the shortest bench of each block at the crossings of the ranges through `benches/crossings.sh`, outside CI (about 36 minutes on 4 cores with every leaf extracted, beside the datasheet sweeps). `make datasheet` runs the datasheet's transistor sweeps into `doc/data/` (`SWEEPS=drift`, the drift of the trimmed corner, about 13 minutes on 2 cores, and `SWEEPS=model`, the model bench at the corners and crossings, about 11 minutes on 2 cores, both with every leaf extracted and beside the crossing runs), and `make datasheet-plots` draws its pictures from those files alone, with matplotlib installed into `build/venv` for it. Neither runs in CI.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every bench |
| sky130A PDK under `$PDK_ROOT` | nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1, the combined models, and Magic's device generators |
| Magic 8.3 | draws every leaf from `layout/amp.tcl`, `layout/capbank.tcl`, `layout/resistors.tcl` and `layout/bias.tcl`, the macro from `layout/filter.tcl`, writes its LEF (`layout/lef.tcl`) and checks its antennas (`layout/antenna.tcl`) |
| KLayout, netgen | DRC and LVS of the drawn blocks, run by signoff; KLayout's Python draws the layout pictures and completes the LEF's pins (`$PYTHON_EXE`, which has the klayout module) |
| signoff | the sign-off of the project. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on `signoff/pending`. |
| Python 3 with numpy, pytest | trim procedure and its tests, installed into `build/venv` from PyPI |
| matplotlib | datasheet plots, installed into `build/venv` from PyPI by `make datasheet-plots` |
| make | targets |

## Ports

| Pin | Direction | Level | Note |
|---|---|---|---|
| inp, inn | in | 0.90 V ± 0.25 V | driven through 1 kΩ per leg, which is part of R1 |
| outp, outn | out | 0.90 V ± 0.25 V | 2 pF to ground on each |
| vcm | in | 0.90 V | common-mode target, drives gates only |
| iref | in | 10 µA into the pin | reference current, sunk by an NMOS diode |
| d4..d0 | in | CMOS | trim code, static, d4 is the MSB, more code is a lower corner |
| vdd, vss | supply | 1.62 to 1.98 V | |

## Files

| Path | Contents |
|---|---|
| spice/amp.spice | two-stage OTA with its compensation, local bias and CMFB |
| spice/capbank.spice | one 5-bit capacitor bank with its dummy units, typed out by spice/capbank.py |
| spice/bias.spice | mirror tree from iref, with its end dummies |
| spice/resistors.spice | the eight integrator resistors as units in series, with two end dummies, typed out by spice/resistors.py |
| spice/network.spice | the resistors and the four banks of the biquad |
| spice/wiring.spice | the capacitance that the drawn top adds to the nets between the leaves, for the loop bench and each biquad of the fourth order |
| spice/filter4.spice | the fourth order, its two biquads and their networks |
| spice/resistors_a.spice, resistors_b.spice | the fourth order's resistor rows, typed out by spice/resistors.py with their design values (`*_design.spice`) |
| spice/bias4.spice | mirror tree from iref with four outputs |
| benches/*4.sp, benches/code4.spice | the fourth order's decks and code map, run by signoff/filter4.toml |
| spice/filter.spice | the macro |
| layout/amp.tcl, capbank.tcl, resistors.tcl, bias.tcl | Magic scripts that draw each leaf from the kit's device generators, with the sizes read from its schematic, and layout/common.tcl, the procedures they share |
| layout/filter.tcl | Magic script that places the drawn leaves and wires the macro |
| layout/lef.tcl, lef_pins.py, antenna.tcl | the macro's LEF abstract (`make lef`) and its antenna check (`make antenna`) |
| layout/amp_png.py | draws the layout pictures in doc/ from the built GDS files (`make layout-png`) |
| benches/ | ngspice testbenches, one for each figure of the limits, and the crossing runs |
| trim/ | the production trim procedure and its command bench |
| model/ | the model of errors and noise and its command bench, and the noise split by device group (`model/split.py`) |
| datasheet/ | sweeps of the datasheet (`sweep.py`) and its plots (`plots.py`) |
| tests/ | tests of the trim procedure, of the model and its bench's readers, of the datasheet sweep's reader and of the sizes that benches copy from the blocks, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configurations of the filter, of the fourth order, of the flat macro and of each drawn leaf, the locked limits and the pending list |
| doc/ | datasheet, design review table, design failures, crossing runs, the plots and the layout pictures, and in doc/data/ the sweep results behind the datasheet |
