PauBasebandTrim response4: corner, peaking, attenuation and middle-node peak of the fourth order
.include code4.spice
.include supplies.spice
.include ../spice/filter4.spice
.include ../spice/wiring.spice

vinp srcp vcmsrc dc 0 ac 0.5
vinn srcn vcmsrc dc 0 ac 0.5 180
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter4

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

.control
set num_threads=1
save outp outn xdut.o1pa xdut.o1na xdut.midp xdut.midn xdut.o1pb xdut.o1nb vcm

* dc state check
op
let cm1a = abs((v(xdut.o1pa) + v(xdut.o1na))/2 - v(vcm))
let cm2a = abs((v(xdut.midp) + v(xdut.midn))/2 - v(vcm))
let cm1b = abs((v(xdut.o1pb) + v(xdut.o1nb))/2 - v(vcm))
let cm2b = abs((v(outp) + v(outn))/2 - v(vcm))
if (cm1a lt 0.02) & (cm2a lt 0.02) & (cm1b lt 0.02) & (cm2b lt 0.02)
  ac dec 200 10k 20meg
  let gain = db(v(outp) - v(outn))
  let mid = db(v(xdut.midp) - v(xdut.midn))
  meas ac ref find gain at=100k
  let drop = gain - ref + 3.0103
  meas ac fc when drop=0 fall=1
  meas ac top max gain from=10k to=20meg
  meas ac far find gain at=4meg
  let mid_top = vecmax(mid)
  let mid_peak = vecmax((mid ge mid_top)*real(frequency))
  let fc_mhz = fc/1e6
  let peaking_db = top - ref
  let atten_4mhz_db = ref - far
  let mid_peak_mhz = mid_peak/1e6
  let mid_gain_db = mid_top
  print fc_mhz peaking_db atten_4mhz_db mid_peak_mhz mid_gain_db
else
  echo "error: the filter sits in a dc state off vcm"
  print cm1a cm2a cm1b cm2b
end
.endc
.end
