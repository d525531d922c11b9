* supply, references and code pins
vsup vdd 0 {vdd}
vref vcmsrc 0 0.9
rvcm vcmsrc vcm 1k
iref vdd iref 10u
rref vdd iref 100meg
vd0 c0 0 {vdd*bit0}
vd1 c1 0 {vdd*bit1}
vd2 c2 0 {vdd*bit2}
vd3 c3 0 {vdd*bit3}
vd4 c4 0 {vdd*bit4}
rd0 c0 d0 1k
rd1 c1 d1 1k
rd2 c2 d2 1k
rd3 c3 d3 1k
rd4 c4 d4 1k

* source resistance and output loads
rsp srcp inp 1k
rsn srcn inn 1k
clp outp 0 2p
cln outn 0 2p
