.subckt network inp inn s1p s1n o1p o1n s2p s2n outp outn d0 d1 d2 d3 d4 vdd vss

* the eight integrator resistors, one interleaved row
xres inp inn s1p s1n o1p o1n s2p s2n outp outn vss resistors

* lossy integrator capacitors
xc1p s1p o1n d0 d1 d2 d3 d4 vdd vss capbank
xc1n s1n o1p d0 d1 d2 d3 d4 vdd vss capbank

* integrator capacitors
xc2p s2n outp d0 d1 d2 d3 d4 vdd vss capbank
xc2n s2p outn d0 d1 d2 d3 d4 vdd vss capbank
.ends network
