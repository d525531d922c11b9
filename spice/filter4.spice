* biquads of the fourth order: the second order's network, each with its own resistor row
.subckt network_a inp inn s1p s1n o1p o1n s2p s2n outp outn d0 d1 d2 d3 d4 vdd vss
xres inp inn s1p s1n o1p o1n s2p s2n outp outn vss resistors_a
xc1p s1p o1n d0 d1 d2 d3 d4 vdd vss capbank
xc1n s1n o1p d0 d1 d2 d3 d4 vdd vss capbank
xc2p s2n outp d0 d1 d2 d3 d4 vdd vss capbank
xc2n s2p outn d0 d1 d2 d3 d4 vdd vss capbank
.ends network_a

.subckt network_b inp inn s1p s1n o1p o1n s2p s2n outp outn d0 d1 d2 d3 d4 vdd vss
xres inp inn s1p s1n o1p o1n s2p s2n outp outn vss resistors_b
xc1p s1p o1n d0 d1 d2 d3 d4 vdd vss capbank
xc1n s1n o1p d0 d1 d2 d3 d4 vdd vss capbank
xc2p s2n outp d0 d1 d2 d3 d4 vdd vss capbank
xc2n s2p outn d0 d1 d2 d3 d4 vdd vss capbank
.ends network_b

.subckt filter4 inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd vss
xbias iref ib1 ib2 ib3 ib4 vdd vss bias4

* biquad a, q = 1.3066, first: the low-q section then filters its peaked noise
xa1a s1pa s1na o1pa o1na o1pa o1na vcm ib1 vdd vss amp
xa2a s2pa s2na midp midn midp midn vcm ib2 vdd vss amp
xneta inp inn s1pa s1na o1pa o1na s2pa s2na midp midn d0 d1 d2 d3 d4 vdd vss network_a

* biquad b, q = 0.5412, driven by biquad a
xa1b s1pb s1nb o1pb o1nb o1pb o1nb vcm ib3 vdd vss amp
xa2b s2pb s2nb outp outn outp outn vcm ib4 vdd vss amp
xnetb midp midn s1pb s1nb o1pb o1nb s2pb s2nb outp outn d0 d1 d2 d3 d4 vdd vss network_b

* wire loads of each biquad, the second order's drawn top (spice/wiring.spice); vcm is counted in each
xwirea s1pa s1na o1pa o1na s2pa s2na midp midn ib1 ib2 vcm vss wiring
xwireb s1pb s1nb o1pb o1nb s2pb s2nb outp outn ib3 ib4 vcm vss wiring
.ends filter4
