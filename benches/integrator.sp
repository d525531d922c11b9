PauBasebandTrim integrator: return ratio of one amp closing the filter's second integrator
.include code.spice

* supply, references and bias
vsup vdd 0 {vdd}
vcm vcm 0 0.9
ibias vdd ibias 20u

* amp with its outputs cut at the pins, cmfb sense on the load side as in the filter
xa s2p s2n a2p a2n outp outn vcm ibias vdd 0 amp

* resistors as the resistors block draws them, units in series
.subckt chain_r2 a b
xu0 a n1 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
xu1 n1 n2 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
xu2 n2 n3 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
xu3 n3 n4 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
xu4 n4 n5 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
xu5 n5 b 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
.ends chain_r2
.subckt chain_rq a b
xu0 a n1 0 sky130_fd_pr__res_high_po w=5.73 l=25.29
xu1 n1 n2 0 sky130_fd_pr__res_high_po w=5.73 l=25.29
xu2 n2 n3 0 sky130_fd_pr__res_high_po w=5.73 l=25.29
xu3 n3 b 0 sky130_fd_pr__res_high_po w=5.73 l=25.29
.ends chain_rq
.subckt chain_r3 a b
xu0 a n1 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
xu1 n1 n2 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
xu2 n2 n3 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
xu3 n3 n4 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
xu4 n4 n5 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
xu5 n5 b 0 sky130_fd_pr__res_high_po w=5.73 l=23.76
.ends chain_r3

* input resistors r2, driven from the common mode as from the first amp
xr2p vcm s2n chain_r2
xr2n vcm s2p chain_r2

* feedback capacitors at the design code
* the kit's mim model is area only, so the bank's eight fixed plates and the code's units are one
* device of the same total area on each side, which also avoids a zero-area device at code 0
.param edge = {sw_cap_mim_dw*1e6}
.param wide = {(8*(21.33 + edge)^2 + code*(8.83 + edge)^2)/(21.33 + edge) - edge}
xcfp s2n outp sky130_fd_pr__cap_mim_m3_1 w={wide} l=21.33
xcfn s2p outn sky130_fd_pr__cap_mim_m3_1 w={wide} l=21.33

* dc path
* an integrator alone has no dc feedback. rq of the lossy integrator across each capacitor sets the
* operating point and is about 35 times the capacitor's reactance at the 100 mhz crossover
xrqp outp s2n chain_rq
xrqn outn s2p chain_rq

* loads, r3 into the first amp's virtual ground and 2 pf
xr3p outp vcm chain_r3
xr3n outn vcm chain_r3
clp outp 0 2p
cln outn 0 2p

* double injection probes, series voltage and shunt current
vjp a2p outp dc 0 ac 0
vjn a2n outn dc 0 ac 0
ijp 0 outp dc 0 ac 0
ijn 0 outn dc 0 ac 0

.control
set num_threads=1
save outp outn a2p a2n vcm vjp#branch vjn#branch

* dc state check
op
let cm = abs((v(outp) + v(outn))/2 - v(vcm))
if cm ge 0.02
  echo "error: the amp sits in a dc state off vcm"
  print cm
  quit 1
end

* voltage injection, antiphase
alter @vjp[acmag] = 1
alter @vjn[acmag] = 1
alter @vjn[acphase] = 180
ac dec 20 1k 3g
let tv = -(v(a2p) - v(a2n))/(v(outp) - v(outn))
set voltage = $curplot

* current injection, antiphase
alter @vjp[acmag] = 0
alter @vjn[acmag] = 0
alter @ijp[acmag] = 1
alter @ijn[acmag] = 1
alter @ijn[acphase] = 180
ac dec 20 1k 3g
let returned = i(vjp) - i(vjn)
let ti = -returned/(returned + 2)

let tv = {$voltage}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let mag = abs(t)
let deg = 180/pi*ph(t)
let atdc = real(t[0])
echo dc_gain = $&atdc

* last 0 dB crossing, interpolated on log magnitude
let found = 0
let n = length(mag)
let index = vector(n)
let last = vecmax((mag ge 1)*index)
if (atdc lt 0) | (last ge n - 1) | (mag[0] lt 1)
  echo "error: the return ratio has the wrong sign at dc or no crossing in the sweep"
  quit 1
end
let next = last + 1
let share = log10(mag[last])/(log10(mag[last]) - log10(mag[next]))
let cross = deg[last] + share*(deg[next] - deg[last])
if abs(deg[next] - deg[last]) gt 180
  let cross = deg[last]
end
let pm_deg = 180 + cross
let fc = 10^(log10(frequency[last]) + share*(log10(frequency[next]) - log10(frequency[last])))
let crossover_mhz = real(fc)/1e6
print pm_deg crossover_mhz

* gain margin at the first phase wrap above the crossover
let k = last + 1
while (k lt n) & (found eq 0)
  let before = k - 1
  if (deg[k]*deg[before] lt 0) & (abs(deg[k]) gt 90)
    let found = 1
    let gm_db = -db(mag[k])
    print gm_db
  end
  let k = k + 1
end
.endc
.end
