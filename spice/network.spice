.subckt network inp inn s1p s1n o1p o1n s2p s2n outp outn d0 d1 d2 d3 d4 vdd vss

* lossy integrator, input and damping
* lengths include the 0.278 kohm of head and end correction at tt
* r1 on chip is r3 less the 1 kohm source, which does not scale with the poly
xr1p inp s1p vss sky130_fd_pr__res_high_po w=1.41 l=31.385  $ 7.51k, the source adds 1k
xr1n inn s1n vss sky130_fd_pr__res_high_po w=1.41 l=31.385  $ 7.51k, the source adds 1k
xrqp o1n s1p vss sky130_fd_pr__res_high_po w=1.41 l=24.92  $ 6.02k, q = 0.707
xrqn o1p s1n vss sky130_fd_pr__res_high_po w=1.41 l=24.92  $ 6.02k, q = 0.707
xc1p s1p o1n d0 d1 d2 d3 d4 vdd vss capbank
xc1n s1n o1p d0 d1 d2 d3 d4 vdd vss capbank

* integrator
xr2p o1n s2n vss sky130_fd_pr__res_high_po w=1.41 l=35.725  $ 8.51k, half the impedance for half the noise power
xr2n o1p s2p vss sky130_fd_pr__res_high_po w=1.41 l=35.725  $ 8.51k, 1.87 mhz at mid code
xc2p s2n outp d0 d1 d2 d3 d4 vdd vss capbank
xc2n s2p outn d0 d1 d2 d3 d4 vdd vss capbank

* feedback, wires crossed
xr3p outn s1p vss sky130_fd_pr__res_high_po w=1.41 l=35.725  $ 8.51k, equal to r2
xr3n outp s1n vss sky130_fd_pr__res_high_po w=1.41 l=35.725  $ 8.51k, equal to r2
.ends network
