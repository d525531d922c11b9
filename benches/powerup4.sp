PauBasebandTrim powerup4: start from every node at 0 V and idle supply current, fourth order
.include code4.spice
.include ../spice/filter4.spice
.include ../spice/wiring.spice
.include supplies_ramp.spice

xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter4

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

.control
set num_threads=1
save outp outn xdut.o1pa xdut.o1na xdut.midp xdut.midn xdut.o1pb xdut.o1nb vcm vsup#branch
* 14 us: 4 us past the 10 us of the startup row, where the idle current is read
tran 5n 14u uic

* last time any amp's common mode was 20 mV or more off vcm
let e1a = abs((v(xdut.o1pa) + v(xdut.o1na))/2 - v(vcm))
let e2a = abs((v(xdut.midp) + v(xdut.midn))/2 - v(vcm))
let e1b = abs((v(xdut.o1pb) + v(xdut.o1nb))/2 - v(vcm))
let e2b = abs((v(outp) + v(outn))/2 - v(vcm))
let worst = e1a
let worst = e2a*(e2a gt worst) + worst*(e2a le worst)
let worst = e1b*(e1b gt worst) + worst*(e1b le worst)
let worst = e2b*(e2b gt worst) + worst*(e2b le worst)
meas tran settle when worst=0.02 cross=last
meas tran final find worst at=14u
meas tran isup avg vsup#branch from=12u to=14u
if final lt 0.02
  let settle_us = settle*1e6
  print settle_us
else
  echo "error: the common mode of an amp never settles within 20 mV of vcm"
  print final
end
let idd_ma = -isup*1000
print idd_ma
.endc
.end
