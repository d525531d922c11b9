Design failures
===============

Each entry is a failure met while the filter was built, with its cause and the fix now in the design. Figures are from the schematic unless an entry says otherwise.

Amp stability, first cut
------------------------

The first amp had a differential gain margin of 5.7 dB in the closed filter (A1, tt) and common-mode margins of 38.5 and 45.3 degrees. The cascode carried only 121 uA, because its current is the load current less the pair current, not the load current. The pole at the steer node sat near 110 MHz and the common-mode loop had about twice the differential gm.

Fix: the node-A sink went to 130 uA, the cascode to 240/0.15, the steered loads to L = 0.25, and the CMFB tail was split with about 4.5 kOhm of degeneration between the halves, so that the common-mode loop crosses near 50 MHz, below the differential loop.

Cascode gm below four times the pair gm
---------------------------------------

The rule gm7 at least 4 gm1 could not be met within the supply budget. A pfet_01v8 reaches a gm/Id of about 15 at 27 C even at 400/0.15, so 3.2 mS needs about 210 uA in each cascode. The amp reaches 2.4 to 2.9 times gm1, and beta gm1 (Cc+CB)/(gm7 Cc) is about 0.44 against 0.3. The margins that the rule protects are met anyway: the ``loop`` bench reads gain margins of 8 dB or more at tt, ss and ff in the scratch loop runs of the amp's own design.

Loads in triode from the cascode bias
-------------------------------------

A plain diode for the cascode gate left the PMOS loads at 0.135 V of VSD. A wide-swing bias replaced it. A short PMOS in triode (0.42/0.2) sets the load VSD near 0.3 V, and a diode of the cascode's own density tracks its VT.

Common-mode error from mirror errors
------------------------------------

The CMFB is diode-loaded, so its DC gain is about 0.5 mV per uA of load error. Mirrors at 0.2 V of VDS gave output common-mode errors of +21 to +33 mV at ss. Every NMOS mirror went to L = 1, the PMOS diodes got replica cascodes, and the CMFB pair was widened. The residual is about 13 mV at ss and ff. Steered loads at L = 0.15 were tried and dropped, because the ff error went to -35 mV.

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

The ``noise`` bench reads 199.6 uVrms at 85 C and tt against the 150 uVrms limit (run ``signoff sim signoff/filter.toml noise --corner tt``, schematic). Per-device contributions from the same deck show the node-A sinks of A1 as the largest term, ahead of A1's input pair, A2's sinks and A1's steered and fixed loads. The sinks run at a high gm because they carry 130 uA at a small overdrive, and their noise current adds directly to the signal current at node A. This row is open.
