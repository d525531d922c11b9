PauBasebandTrim powerup_high: start from every node at vdd with the supply up
.include code.spice
.include ../spice/network.spice
.include ../spice/filter.spice

* the filter hangs from ground by its vdd pin and vss is held at -vdd, so uic starts every node of
* the filter, inner nets of the amps, network and banks included, at vdd. only vss needs an .ic
.ic v(vss)={-vdd}
vsup 0 vss {vdd}
vref vcmsrc vss 0.9
rvcm vcmsrc vcm 1k
iref 0 iref 10u
rref 0 iref 100meg
vd0 c0 vss {vdd*bit0}
vd1 c1 vss {vdd*bit1}
vd2 c2 vss {vdd*bit2}
vd3 c3 vss {vdd*bit3}
vd4 c4 vss {vdd*bit4}
rd0 c0 d0 1k
rd1 c1 d1 1k
rd2 c2 d2 1k
rd3 c3 d3 1k
rd4 c4 d4 1k

* inputs held at the common mode through the source resistance
rsp vcmsrc inp 1k
rsn vcmsrc inn 1k
clp outp vss 2p
cln outn vss 2p
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 0 vss filter

.control
set num_threads=1
save outp outn xdut.o1p xdut.o1n vcm
tran 5n 20u uic

* last time either common mode was 20 mV or more off vcm
let e1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
let e2 = abs((v(outp) + v(outn))/2 - v(vcm))
let worst = e2*(e2 gt e1) + e1*(e1 ge e2)
let settle = -1
meas tran settle when worst=0.02 cross=last
meas tran final find worst at=20u
if (final lt 0.02) & (settle gt 0)
  let settle_us = settle*1e6
  print settle_us
else
  echo "error: the common mode never settles within 20 mV of vcm"
  print final settle
end
.endc
.end
