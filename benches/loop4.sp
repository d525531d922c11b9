PauBasebandTrim loop4: return ratio of each of the fourth order's amps in the closed filter
.include code4.spice
.include supplies.spice
.include ../spice/filter4.spice
.include ../spice/wiring.spice

* top rebuilt from spice/filter4.spice with the amp outputs cut at their pins
vinp srcp vcmsrc 0
vinn srcn vcmsrc 0
xbias iref ib1 ib2 ib3 ib4 vdd 0 bias4
xa1a s1pa s1na a1p a1n o1pa o1na vcm ib1 vdd 0 amp
xa2a s2pa s2na a2p a2n midp midn vcm ib2 vdd 0 amp
xneta inp inn s1pa s1na o1pa o1na s2pa s2na midp midn d0 d1 d2 d3 d4 vdd 0 network_a
xa1b s1pb s1nb a3p a3n o1pb o1nb vcm ib3 vdd 0 amp
xa2b s2pb s2nb a4p a4n outp outn vcm ib4 vdd 0 amp
xnetb midp midn s1pb s1nb o1pb o1nb s2pb s2nb outp outn d0 d1 d2 d3 d4 vdd 0 network_b
xwirea s1pa s1na o1pa o1na s2pa s2na midp midn ib1 ib2 vcm 0 wiring
xwireb s1pb s1nb o1pb o1nb s2pb s2nb outp outn ib3 ib4 vcm 0 wiring

* double injection probes, series voltage and shunt current
vj1p a1p o1pa dc 0 ac 0
vj1n a1n o1na dc 0 ac 0
ij1p 0 o1pa dc 0 ac 0
ij1n 0 o1na dc 0 ac 0
vj2p a2p midp dc 0 ac 0
vj2n a2n midn dc 0 ac 0
ij2p 0 midp dc 0 ac 0
ij2n 0 midn dc 0 ac 0
vj3p a3p o1pb dc 0 ac 0
vj3n a3n o1nb dc 0 ac 0
ij3p 0 o1pb dc 0 ac 0
ij3n 0 o1nb dc 0 ac 0
vj4p a4p outp dc 0 ac 0
vj4n a4n outn dc 0 ac 0
ij4p 0 outp dc 0 ac 0
ij4n 0 outn dc 0 ac 0

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

.control
set num_threads=1
save o1pa o1na a1p a1n midp midn a2p a2n o1pb o1nb a3p a3n outp outn a4p a4n vcm
save vj1p#branch vj1n#branch vj2p#branch vj2n#branch vj3p#branch vj3n#branch vj4p#branch vj4n#branch

* dc state check
op
let cm1a = abs((v(o1pa) + v(o1na))/2 - v(vcm))
let cm2a = abs((v(midp) + v(midn))/2 - v(vcm))
let cm1b = abs((v(o1pb) + v(o1nb))/2 - v(vcm))
let cm2b = abs((v(outp) + v(outn))/2 - v(vcm))
if (cm1a ge 0.02) | (cm2a ge 0.02) | (cm1b ge 0.02) | (cm2b ge 0.02)
  echo "error: the filter sits in a dc state off vcm"
  print cm1a cm2a cm1b cm2b
  quit 1
end

* amps 1 to 4 are a1a, a2a, a1b and a2b; phase 180 on the n side is the differential loop, 0 the
* common-mode loop
foreach amp 1 2 3 4
foreach phase 180 0
  if $amp eq 1
    set plus = o1pa
    set minus = o1na
    set label = ota1a
  end
  if $amp eq 2
    set plus = midp
    set minus = midn
    set label = ota2a
  end
  if $amp eq 3
    set plus = o1pb
    set minus = o1nb
    set label = ota1b
  end
  if $amp eq 4
    set plus = outp
    set minus = outn
    set label = ota2b
  end
  if $phase eq 180
    set sign = -1
    set name = $label
  else
    set sign = 1
    set name = {$label}_cm
  end

* voltage injection
  alter @vj{$amp}p[acmag] = 1
  alter @vj{$amp}n[acmag] = 1
  alter @vj{$amp}n[acphase] = $phase
  alter @ij{$amp}p[acmag] = 0
  alter @ij{$amp}n[acmag] = 0
  ac dec 20 1k 3g
  let tv = -(v(a{$amp}p) + $sign*v(a{$amp}n))/(v($plus) + $sign*v($minus))
  set voltage = $curplot

* current injection
  alter @vj{$amp}p[acmag] = 0
  alter @vj{$amp}n[acmag] = 0
  alter @ij{$amp}p[acmag] = 1
  alter @ij{$amp}n[acmag] = 1
  alter @ij{$amp}n[acphase] = $phase
  ac dec 20 1k 3g
  let returned = i(vj{$amp}p) + $sign*i(vj{$amp}n)
  let ti = -returned/(returned + 2)
  alter @ij{$amp}p[acmag] = 0
  alter @ij{$amp}n[acmag] = 0

  let tv = {$voltage}.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let mag = abs(t)
  let deg = 180/pi*ph(t)
  let atdc = real(t[0])
  echo {$name}_dc_gain = $&atdc

* the sign at dc tells the loop apart from its positive neighbour. with a1a or a1b cut, the second amp
* of its biquad closes a positive loop through r3, rq and r2, which gives the rest of the filter a right-half-plane pole, so
* that differential return ratio is negative at dc. with a2a or a2b cut, c2 leaves no positive loop
* at dc, so it is positive, as is every common-mode return ratio
  set right = 1
  if (($amp eq 1) | ($amp eq 3)) & ($phase eq 180) & (atdc gt 0)
    set right = 0
  end
  if (($amp eq 2) | ($amp eq 4) | ($phase eq 0)) & (atdc lt 0)
    set right = 0
  end

* last 0 dB crossing, interpolated on log magnitude
  let k = 0
  let found = 0
  let n = length(mag)
  let index = vector(n)
  let last = vecmax((mag ge 1)*index)
  if ($right eq 0) | (last ge n - 1) | (mag[0] lt 1)
    echo "error: {$name} return ratio has the wrong sign at dc or no crossing in the sweep"
  else
    let next = last + 1
    let share = log10(mag[last])/(log10(mag[last]) - log10(mag[next]))
    let cross = deg[last] + share*(deg[next] - deg[last])
    if abs(deg[next] - deg[last]) gt 180
      let cross = deg[last]
    end
    let pm = 180 + cross
    let fc = 10^(log10(frequency[last]) + share*(log10(frequency[next]) - log10(frequency[last])))
    echo {$name}_pm_deg = $&pm
    let fmhz = real(fc)/1e6
    echo {$name}_crossover_mhz = $&fmhz

* gain margin at the first phase wrap above the crossover
    let k = last + 1
    while (k lt n) & (found eq 0)
      let before = k - 1
      if (deg[k]*deg[before] lt 0) & (abs(deg[k]) gt 90)
        let found = 1
        let gm = -db(mag[k])
        echo {$name}_gm_db = $&gm
      end
      let k = k + 1
    end
  end
end
end
.endc
.end
