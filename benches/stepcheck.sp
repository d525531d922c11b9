PauBasebandTrim stepcheck: closed-loop step at OTA1's output pins
.include code.spice
.include supplies.spice
.include ../spice/network.spice

vinp srcp vcmsrc 0
vinn srcn vcmsrc 0
xbias iref ib1 ib2 vdd 0 bias
xa1 s1p s1n a1p a1n o1p o1n vcm ib1 vdd 0 amp
xa2 s2p s2n outp outn outp outn vcm ib2 vdd 0 amp
xnet inp inn s1p s1n o1p o1n s2p s2n outp outn d0 d1 d2 d3 d4 vdd 0 network

* 1 mV differential step in series with the outputs, so that a1 follows it through t/(1+t)
vj1p a1p o1p pulse(0 0.5m 10n 50p 50p 1 2)
vj1n a1n o1n pulse(0 -0.5m 10n 50p 50p 1 2)

.control
set num_threads=1
save a1p a1n o1p o1n outp outn vcm

* dc state check
op
let cm1 = abs((v(o1p) + v(o1n))/2 - v(vcm))
let cm2 = abs((v(outp) + v(outn))/2 - v(vcm))
if (cm1 lt 0.02) & (cm2 lt 0.02)
  tran 5p 40n 0 5p
  let step = v(a1p) - v(a1n)
  meas tran settled find step at=40n
  meas tran peak max step from=10n to=40n
  meas tran low when step=0.1m rise=1
  meas tran high when step=0.9m rise=1
  let overshoot_pct = 100*(peak - settled)/settled
  let rise_ns = (high - low)*1e9
  print overshoot_pct rise_ns
else
  echo "error: the filter sits in a dc state off vcm"
  print cm1 cm2
end
.endc
.end
