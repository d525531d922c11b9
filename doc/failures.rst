Design failures
===============

Each entry is a failure met while the filter was built, with its cause and the fix now in the design. Every figure is from the schematic. Where an entry names no bench, the figure came from a working deck of the block that is not kept in the project (the amp in a copy of the filter with ideal resistors and capacitors, or the bank alone), and it is not reproduced by any committed bench.

Amp stability, first cut
------------------------

The first amp had a differential gain margin of 5.7 dB in the closed filter (A1, tt) and common-mode margins of 38.5 and 45.3 degrees. The cascode carried only 121 uA, because its current is the load current less the pair current, not the load current. The pole at the steer node sat near 110 MHz and the common-mode loop had about twice the differential gm.

Fix: the node-A sink went to 130 uA, the cascode to 240/0.15, the steered loads to L = 0.25, and the CMFB tail was split with about 4.5 kOhm of degeneration between the halves, so that the common-mode loop crosses near 50 MHz, below the differential loop.

Cascode gm below four times the pair gm
---------------------------------------

The rule gm7 at least 4 gm1 could not be met within the supply budget. A pfet_01v8 reaches a gm/Id of about 15 at 27 C even at 400/0.15, so 3.2 mS needs about 210 uA in each cascode. The amp reaches 2.4 to 2.5 times gm1 (gm1 0.80 to 0.97 mS, gm7 1.9 to 2.5 mS at the operating points of the ``tone`` decks at tt, ss and ff, schematic), and beta gm1 (Cc+CB)/(gm7 Cc) is about 0.45 against 0.3. The margins that the rule protects are met anyway. The ``loop`` bench reads differential gain margins of 7.9 to 9.1 dB and phase margins of 62.9 to 77.3 degrees at tt, ss and ff (``signoff run signoff/filter.toml``, schematic).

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

The kit's parasitic diode between the switch p-well and the deep n-well (diode_pw2dn) was first placed on each summing node. Its series resistance is divided by the area, which is given in square micrometres, so the diode put about 1e11 S on an internal node. The operating point then pushed about 4 uA into each summing node, which moved them by up to 26 mV, and every transient of the whole filter stopped at about 10 ns with "Timestep too small". A plain capacitor of 47 fF from each summing node to vdd now stands for the junction, which is the diode's own capacitance at 0.9 V of reverse bias for an estimated 120 um2 well. Its leakage is not modelled.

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
