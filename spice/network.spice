.subckt network inp inn s1p s1n o1p o1n s2p s2n outp outn d0 d1 d2 d3 d4 vdd vss

* lossy integrator, input and damping
* lengths include the 0.28 kohm of head and end correction at tt
xr1p inp s1p vss sky130_fd_pr__res_high_po w=1.41 l=67.18  $ 15.75k, the source adds 1k
xr1n inn s1n vss sky130_fd_pr__res_high_po w=1.41 l=67.18  $ 15.75k, the source adds 1k
xrqp o1n s1p vss sky130_fd_pr__res_high_po w=1.41 l=50.245  $ 11.85k, q = 0.707
xrqn o1p s1n vss sky130_fd_pr__res_high_po w=1.41 l=50.245  $ 11.85k, q = 0.707
xc1p s1p o1n d0 d1 d2 d3 d4 vdd vss capbank
xc1n s1n o1p d0 d1 d2 d3 d4 vdd vss capbank

* integrator
xr2p o1n s2n vss sky130_fd_pr__res_high_po w=1.41 l=71.52  $ 16.75k, 1.90 mhz at mid code
xr2n o1p s2p vss sky130_fd_pr__res_high_po w=1.41 l=71.52  $ 16.75k, 1.90 mhz at mid code
xc2p s2n outp d0 d1 d2 d3 d4 vdd vss capbank
xc2n s2p outn d0 d1 d2 d3 d4 vdd vss capbank

* feedback, wires crossed
xr3p outn s1p vss sky130_fd_pr__res_high_po w=1.41 l=71.52  $ 16.75k, equal to r2
xr3n outp s1n vss sky130_fd_pr__res_high_po w=1.41 l=71.52  $ 16.75k, equal to r2
.ends network
