PauBasebandTrim tone4: passband gain and output common mode of every amp at 100 kHz, fourth order
.include code4.spice
.include supplies.spice
.include ../spice/filter4.spice
.include ../spice/wiring.spice

* 1 Vppd emf through 1 kOhm per leg
vinp srcp vcmsrc dc 0 sin(0 0.25 100k)
vinn srcn vcmsrc dc 0 sin(0 -0.25 100k)
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter4

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

.control
set num_threads=1
save outp outn xdut.o1pa xdut.o1na xdut.midp xdut.midn xdut.o1pb xdut.o1nb vcm

* dc state check on the transient's own operating point, its first sample, where the tone is 0 V
tran 20n 13u 0 20n
linearize outp outn xdut.o1pa xdut.o1na xdut.midp xdut.midn xdut.o1pb xdut.o1nb vcm
let cm1a = abs((v(xdut.o1pa)[0] + v(xdut.o1na)[0])/2 - v(vcm)[0])
let cm2a = abs((v(xdut.midp)[0] + v(xdut.midn)[0])/2 - v(vcm)[0])
let cm1b = abs((v(xdut.o1pb)[0] + v(xdut.o1nb)[0])/2 - v(vcm)[0])
let cm2b = abs((v(outp)[0] + v(outn)[0])/2 - v(vcm)[0])
if (cm1a lt 0.02) & (cm2a lt 0.02) & (cm1b lt 0.02) & (cm2b lt 0.02)

* one whole period after 3 us, more than ten times the slowest decay (biquad a's, 0.21 us)
  let first = 150
  let last = 649
  let t = time[first,last]
  let vd = v(outp)[first,last] - v(outn)[first,last]
  let ins = 2*mean(vd*sin(2*pi*1e5*t))
  let quad = 2*mean(vd*cos(2*pi*1e5*t))
  let gain_db = db(sqrt(ins^2 + quad^2)/0.5)
  print gain_db

* worst common-mode error of any amp over the same window
  let ref = v(vcm)[first,last]
  let e1a = vecmax(abs((v(xdut.o1pa)[first,last] + v(xdut.o1na)[first,last])/2 - ref))
  let e2a = vecmax(abs((v(xdut.midp)[first,last] + v(xdut.midn)[first,last])/2 - ref))
  let e1b = vecmax(abs((v(xdut.o1pb)[first,last] + v(xdut.o1nb)[first,last])/2 - ref))
  let e2b = vecmax(abs((v(outp)[first,last] + v(outn)[first,last])/2 - ref))
  let worst = e1a
  if e2a gt worst
    let worst = e2a
  end
  if e1b gt worst
    let worst = e1b
  end
  if e2b gt worst
    let worst = e2b
  end
  let cm_error_mv = 1000*worst
  print cm_error_mv
else

* no tone off the operating point, but the common-mode row still gets its figure
  echo "the filter sits more than 20 mV off vcm, so no gain is measured"
  let worst = cm1a
  if cm2a gt worst
    let worst = cm2a
  end
  if cm1b gt worst
    let worst = cm1b
  end
  if cm2b gt worst
    let worst = cm2b
  end
  let cm_error_mv = 1000*worst
  print cm_error_mv
end
.endc
.end
