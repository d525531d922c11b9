.subckt filter inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd vss
xbias iref ib1 ib2 vdd vss bias
xa1 s1p s1n o1p o1n o1p o1n vcm ib1 vdd vss amp
xa2 s2p s2n outp outn outp outn vcm ib2 vdd vss amp
xnet inp inn s1p s1n o1p o1n s2p s2n outp outn d0 d1 d2 d3 d4 vdd vss network
.ends filter
