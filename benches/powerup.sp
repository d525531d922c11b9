PauBasebandTrim powerup: start from every node at 0 V and idle supply current
.include code.spice
.include ../spice/network.spice
.include ../spice/filter.spice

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
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter

.control
set num_threads=1
save outp outn xdut.o1p xdut.o1n vcm vsup#branch
tran 5n 20u uic

* last time either common mode was 20 mV or more off vcm
let e1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
let e2 = abs((v(outp) + v(outn))/2 - v(vcm))
let worst = e2*(e2 gt e1) + e1*(e1 ge e2)
meas tran settle when worst=0.02 cross=last
meas tran final find worst at=20u
meas tran isup avg vsup#branch from=18u to=20u
if final lt 0.02
  let settle_us = settle*1e6
  print settle_us
else
  echo "error: the common mode never settles within 20 mV of vcm"
  print final
end
let idd_ma = -isup*1000
print idd_ma
.endc
.end
