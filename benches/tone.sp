PauBasebandTrim tone: passband gain and output common mode at 100 kHz
.include code.spice
.include supplies.spice
.include ../spice/network.spice
.include ../spice/filter.spice

* 1 Vppd emf through 1 kOhm per leg
vinp srcp vcmsrc dc 0 sin(0 0.25 100k)
vinn srcn vcmsrc dc 0 sin(0 -0.25 100k)
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

.control
set num_threads=1
save outp outn xdut.o1p xdut.o1n vcm

* dc state check on the transient's own operating point, its first sample, where the tone is 0 V
tran 10n 13u 0 10n
linearize outp outn xdut.o1p xdut.o1n vcm
let cm1 = abs((v(xdut.o1p)[0] + v(xdut.o1n)[0])/2 - v(vcm)[0])
let cm2 = abs((v(outp)[0] + v(outn)[0])/2 - v(vcm)[0])
if (cm1 lt 0.02) & (cm2 lt 0.02)

* one whole period after 3 us, more than ten times the slowest decay (the biquad's, 0.11 us)
  let first = 300
  let last = 1299
  let t = time[first,last]
  let vd = v(outp)[first,last] - v(outn)[first,last]
  let ins = 2*mean(vd*sin(2*pi*1e5*t))
  let quad = 2*mean(vd*cos(2*pi*1e5*t))
  let gain_db = db(sqrt(ins^2 + quad^2)/0.5)
  print gain_db

* worst common-mode error of either amp over the same window
  let e1 = abs((v(xdut.o1p)[first,last] + v(xdut.o1n)[first,last])/2 - v(vcm)[first,last])
  let e2 = abs((v(outp)[first,last] + v(outn)[first,last])/2 - v(vcm)[first,last])
  let cm_error_mv = 1000*vecmax(e1)
  if vecmax(e2) gt vecmax(e1)
    let cm_error_mv = 1000*vecmax(e2)
  end
  print cm_error_mv
else

* no tone off the operating point, but the common-mode row still gets its figure
  echo "the filter sits more than 20 mV off vcm, so no gain is measured"
  let cm_error_mv = 1000*cm1
  if cm2 gt cm1
    let cm_error_mv = 1000*cm2
  end
  print cm_error_mv
end
.endc
.end
