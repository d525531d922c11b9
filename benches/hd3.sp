PauBasebandTrim hd3: third harmonic of a 1 Vppd 500 kHz tone
.include code.spice
.include supplies.spice
.include ../spice/network.spice
.include ../spice/filter.spice
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

vinp srcp vcmsrc dc 0 sin(0 0.25 500k)
vinn srcn vcmsrc dc 0 sin(0 -0.25 500k)
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter

.control
set num_threads=1
save outp outn xdut.o1p xdut.o1n vcm

* dc state check
op
let cm1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
let cm2 = abs((v(outp) + v(outn))/2 - v(vcm))
if (cm1 lt 0.02) & (cm2 lt 0.02)
  tran 1n 12u 0 1n
  linearize outp outn

* four whole periods after 4 us, fixed 1 ns grid
  let first = 4000
  let last = 11999
  let t = time[first,last]
  let vd = v(outp)[first,last] - v(outn)[first,last]
  let w = 2*pi*5e5
  let a1 = 2*mean(vd*sin(w*t))
  let b1 = 2*mean(vd*cos(w*t))
  let a3 = 2*mean(vd*sin(3*w*t))
  let b3 = 2*mean(vd*cos(3*w*t))
  let hd3_dbc = db(sqrt(a3^2 + b3^2)/sqrt(a1^2 + b1^2))
  print hd3_dbc
else
  echo "error: the filter sits in a dc state off vcm"
  print cm1 cm2
end
.endc
.end
