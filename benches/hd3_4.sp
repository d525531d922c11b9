PauBasebandTrim hd3_4: third harmonic of a 1 Vppd 500 kHz tone at the fourth order's output
.include code4.spice
.include supplies.spice
.include ../spice/filter4.spice
.include ../spice/wiring.spice
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

vinp srcp vcmsrc dc 0 sin(0 0.25 500k)
vinn srcn vcmsrc dc 0 sin(0 -0.25 500k)
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter4

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

.control
set num_threads=1
save outp outn xdut.o1pa xdut.o1na xdut.midp xdut.midn xdut.o1pb xdut.o1nb vcm

* dc state check on the transient's own operating point, its first sample, where the tone is 0 V
tran 2n 7u 0 2n
linearize outp outn xdut.o1pa xdut.o1na xdut.midp xdut.midn xdut.o1pb xdut.o1nb vcm
let cm1a = abs((v(xdut.o1pa)[0] + v(xdut.o1na)[0])/2 - v(vcm)[0])
let cm2a = abs((v(xdut.midp)[0] + v(xdut.midn)[0])/2 - v(vcm)[0])
let cm1b = abs((v(xdut.o1pb)[0] + v(xdut.o1nb)[0])/2 - v(vcm)[0])
let cm2b = abs((v(outp)[0] + v(outn)[0])/2 - v(vcm)[0])
if (cm1a lt 0.02) & (cm2a lt 0.02) & (cm1b lt 0.02) & (cm2b lt 0.02)

* two whole periods after 3 us, fixed 2 ns grid: the slowest decay, biquad a's at 2 MHz, is 0.21 us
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
  print cm1a cm2a cm1b cm2b
end
.endc
.end
