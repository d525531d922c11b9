PauBasebandTrim powerup: start from every node at 0 V and idle supply current
.include code.spice
.include ../spice/network.spice
.include ../spice/filter.spice
.include supplies_ramp.spice

xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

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
