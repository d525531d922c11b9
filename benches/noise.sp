PauBasebandTrim noise: differential output noise from 10 kHz to 2 MHz
.include code.spice
.include supplies.spice
.include ../spice/network.spice
.include ../spice/filter.spice

vinp srcp vcmsrc dc 0 ac 0.5
vinn srcn vcmsrc dc 0 ac 0.5 180
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter

.control
set num_threads=1

* dc state check
op
let cm1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
let cm2 = abs((v(outp) + v(outn))/2 - v(vcm))
if (cm1 lt 0.02) & (cm2 lt 0.02)
  noise v(outp,outn) vinp dec 50 10k 2meg
  let out_uvrms = onoise_total*1e6
  print out_uvrms
else
  echo "error: the filter sits in a dc state off vcm"
  print cm1 cm2
end
.endc
.end
