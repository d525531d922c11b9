PauBasebandTrim response: -3 dB corner at the trim code
.include code.spice
.include supplies.spice
.include ../spice/network.spice
.include ../spice/filter.spice

vinp srcp vcmsrc dc 0 ac 0.5
vinn srcn vcmsrc dc 0 ac 0.5 180
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

.control
set num_threads=1
save outp outn xdut.o1p xdut.o1n vcm

* dc state check
op
let cm1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
let cm2 = abs((v(outp) + v(outn))/2 - v(vcm))
if (cm1 lt 0.02) & (cm2 lt 0.02)
  ac dec 200 10k 20meg
  let gain = db(v(outp) - v(outn))
  meas ac ref find gain at=100k
  let drop = gain - ref + 3.0103
  meas ac fc when drop=0 fall=1
  meas ac top max gain from=10k to=20meg
  let fc_mhz = fc/1e6
  let peaking_db = top - ref
  print fc_mhz peaking_db
else
  echo "error: the filter sits in a dc state off vcm"
  print cm1 cm2
end
.endc
.end
