PauBasebandTrim noise4: differential output noise of the fourth order from 10 kHz to 2 MHz
.include code4.spice
.include supplies.spice
.include ../spice/filter4.spice
.include ../spice/wiring.spice

vinp srcp vcmsrc dc 0 ac 0.5
vinn srcn vcmsrc dc 0 ac 0.5 180
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter4

.control
set num_threads=1

* dc state check
op
let cm1a = abs((v(xdut.o1pa) + v(xdut.o1na))/2 - v(vcm))
let cm2a = abs((v(xdut.midp) + v(xdut.midn))/2 - v(vcm))
let cm1b = abs((v(xdut.o1pb) + v(xdut.o1nb))/2 - v(vcm))
let cm2b = abs((v(outp) + v(outn))/2 - v(vcm))
if (cm1a lt 0.02) & (cm2a lt 0.02) & (cm1b lt 0.02) & (cm2b lt 0.02)
  noise v(outp,outn) vinp dec 50 10k 2meg
  let out_uvrms = onoise_total*1e6
  print out_uvrms
else
  echo "error: the filter sits in a dc state off vcm"
  print cm1a cm2a cm1b cm2b
end
.endc
.end
