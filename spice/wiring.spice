.subckt wiring s1p s1n o1p o1n s2p s2n outp outn ib1 ib2 vcm vss

* capacitance that the drawn top adds to each net between the leaves, from signoff extract
* signoff/macro.toml filter less the leaves' own extractions. every part of it, coupling to other
* nets too, is lumped to ground here
cs1p s1p vss 38f
cs1n s1n vss 38f
co1p o1p vss 75f
co1n o1n vss 80f
cs2p s2p vss 42f
cs2n s2n vss 41f
coutp outp vss 99f
coutn outn vss 99f
cib1 ib1 vss 156f
cib2 ib2 vss 141f
cvcm vcm vss 105f
.ends wiring
