PauBasebandTrim hd3: third harmonic of a 1 Vppd 500 kHz tone
.include code.spice
.include supplies.spice
.include ../spice/network.spice
.include ../spice/filter.spice
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

vinp srcp vcmsrc dc 0 sin(0 0.25 500k)
vinn srcn vcmsrc dc 0 sin(0 -0.25 500k)
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

.control
set num_threads=1
save outp outn xdut.o1p xdut.o1n vcm

* dc state check on the transient's own operating point, its first sample, where the tone is 0 V
tran 2n 7u 0 2n
linearize outp outn xdut.o1p xdut.o1n vcm
let cm1 = abs((v(xdut.o1p)[0] + v(xdut.o1n)[0])/2 - v(vcm)[0])
let cm2 = abs((v(outp)[0] + v(outn)[0])/2 - v(vcm)[0])
if (cm1 lt 0.02) & (cm2 lt 0.02)

* two whole periods after 3 us, fixed 2 ns grid: the slowest decay, the biquad's at 2 MHz, is 0.11 us
  let first = 1500
  let last = 3499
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
