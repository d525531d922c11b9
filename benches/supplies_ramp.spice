* everything arrives with a 1 us supply ramp
vsup vdd 0 pwl(0 0 1u {vdd})
vref vcmsrc 0 pwl(0 0 1u 0.9)
rvcm vcmsrc vcm 1k
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 100meg
vd0 c0 0 pwl(0 0 1u {vdd*bit0})
vd1 c1 0 pwl(0 0 1u {vdd*bit1})
vd2 c2 0 pwl(0 0 1u {vdd*bit2})
vd3 c3 0 pwl(0 0 1u {vdd*bit3})
vd4 c4 0 pwl(0 0 1u {vdd*bit4})
rd0 c0 d0 1k
rd1 c1 d1 1k
rd2 c2 d2 1k
rd3 c3 d3 1k
rd4 c4 d4 1k

* inputs held at the common mode through the source resistance
rsp vcmsrc inp 1k
rsn vcmsrc inn 1k
clp outp 0 2p
cln outn 0 2p
