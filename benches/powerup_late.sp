PauBasebandTrim powerup_late: supply ramp first, vcm and iref 5 us later
.include code.spice
.include ../spice/network.spice
.include ../spice/filter.spice

* supply and code pins ramp in 1 us, vcm and iref take the same ramp 5 us later
vsup vdd 0 pwl(0 0 1u {vdd})
vref vcmsrc 0 pwl(0 0 5u 0 6u 0.9)
rvcm vcmsrc vcm 1k
iref vdd iref pwl(0 0 5u 0 6u 10u)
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
save outp outn xdut.o1p xdut.o1n vcm
tran 5n 25u uic

* last time after the late start that either common mode was 20 mV or more off vcm
let e1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
let e2 = abs((v(outp) + v(outn))/2 - v(vcm))
let worst = e2*(e2 gt e1) + e1*(e1 ge e2)
let settle = -1
meas tran settle when worst=0.02 cross=last from=5u
meas tran final find worst at=25u
if (final lt 0.02) & (settle gt 5e-6)
  let settle_us = (settle - 5e-6)*1e6
  print settle_us
else
  echo "error: the common mode never settles within 20 mV of vcm after vcm and iref arrive"
  print final settle
end
.endc
.end
