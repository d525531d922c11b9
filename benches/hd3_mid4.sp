PauBasebandTrim hd3_mid4: third harmonic of the fourth order's middle node at the frequency of its largest gain
.include code4.spice
.include supplies.spice
.include ../spice/filter4.spice
.include ../spice/wiring.spice
.option reltol=1e-5 vntol=1e-7 abstol=1e-13

* the tone's frequency is set from the ac run below
vinp srcp vcmsrc dc 0 ac 0.5 sin(0 0.25 1meg)
vinn srcn vcmsrc dc 0 ac 0.5 180 sin(0 -0.25 1meg)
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
if (cm1a ge 0.02) | (cm2a ge 0.02) | (cm1b ge 0.02) | (cm2b ge 0.02)
  echo "error: the filter sits in a dc state off vcm"
  print cm1a cm2a cm1b cm2b
  quit 1
end

* frequency of the largest gain to the middle node
ac dec 500 500k 5meg
let mid = db(v(xdut.midp) - v(xdut.midn))
let top = vecmax(mid)
let peak = vecmax((mid ge top)*real(frequency))
let mid_peak_mhz = peak/1e6
let mid_gain_db = top
print mid_peak_mhz mid_gain_db

* a period of whole 2 ns steps nearest the peak, so that the 2 ns grid holds whole periods; at least
* 3 us of settling, more than ten times the slowest decay (biquad a's, 0.21 us), then two periods
* measured. the figures pass to the transient's plot as variables
let cycle = floor(5e8/peak + 0.5)
let settle = ceil(1500/cycle)
let tone = 5e8/cycle
let stop = (settle + 2)*cycle*2e-9
set cycle = $&cycle
set settle = $&settle
alter @vinp[sin] = [ 0 0.25 $&tone ]
alter @vinn[sin] = [ 0 -0.25 $&tone ]
tran 2n $&stop 0 2n
linearize xdut.o1pa xdut.o1na xdut.midp xdut.midn xdut.o1pb xdut.o1nb outp outn vcm

* the transient takes its own operating point
let cm1a = abs((v(xdut.o1pa)[0] + v(xdut.o1na)[0])/2 - v(vcm)[0])
let cm2a = abs((v(xdut.midp)[0] + v(xdut.midn)[0])/2 - v(vcm)[0])
let cm1b = abs((v(xdut.o1pb)[0] + v(xdut.o1nb)[0])/2 - v(vcm)[0])
let cm2b = abs((v(outp)[0] + v(outn)[0])/2 - v(vcm)[0])
if (cm1a ge 0.02) | (cm2a ge 0.02) | (cm1b ge 0.02) | (cm2b ge 0.02)
  echo "error: the transient starts from a dc state off vcm"
  print cm1a cm2a cm1b cm2b
  quit 1
end

let first = $settle*$cycle
let last = ($settle + 2)*$cycle - 1
let period = $cycle*2e-9
let t = time[first,last]
let vd = v(xdut.midp)[first,last] - v(xdut.midn)[first,last]
let w = 2*pi/period
let a1 = 2*mean(vd*sin(w*t))
let b1 = 2*mean(vd*cos(w*t))
let a3 = 2*mean(vd*sin(3*w*t))
let b3 = 2*mean(vd*cos(3*w*t))
let mid_hd3_mhz = 1e-6/period
let mid_hd3_dbc = db(sqrt(a3^2 + b3^2)/sqrt(a1^2 + b1^2))
print mid_hd3_mhz mid_hd3_dbc
.endc
.end
