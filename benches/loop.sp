PauBasebandTrim loop: return ratio of each amp in the closed filter
.include code.spice
.include supplies.spice
.include ../spice/network.spice
.include ../spice/wiring.spice

* top rebuilt with the amp outputs cut at their pins
vinp srcp vcmsrc 0
vinn srcn vcmsrc 0
xbias iref ib1 ib2 vdd 0 bias
xa1 s1p s1n a1p a1n o1p o1n vcm ib1 vdd 0 amp
xa2 s2p s2n a2p a2n outp outn vcm ib2 vdd 0 amp
xnet inp inn s1p s1n o1p o1n s2p s2n outp outn d0 d1 d2 d3 d4 vdd 0 network
xwiring s1p s1n o1p o1n s2p s2n outp outn ib1 ib2 vcm 0 wiring

* double injection probes, series voltage and shunt current
vj1p a1p o1p dc 0 ac 0
vj1n a1n o1n dc 0 ac 0
ij1p 0 o1p dc 0 ac 0
ij1n 0 o1n dc 0 ac 0
vj2p a2p outp dc 0 ac 0
vj2n a2n outn dc 0 ac 0
ij2p 0 outp dc 0 ac 0
ij2n 0 outn dc 0 ac 0

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

.control
set num_threads=1
save o1p o1n a1p a1n outp outn a2p a2n vcm vj1p#branch vj1n#branch vj2p#branch vj2n#branch

* dc state check
op
let cm1 = abs((v(o1p) + v(o1n))/2 - v(vcm))
let cm2 = abs((v(outp) + v(outn))/2 - v(vcm))
if (cm1 ge 0.02) | (cm2 ge 0.02)
  echo "error: the filter sits in a dc state off vcm"
  print cm1 cm2
  quit 1
end

* phase 180 on the n side is the differential loop, 0 the common-mode loop
foreach amp 1 2
foreach phase 180 0
  if $amp eq 1
    set pin = o1
  else
    set pin = out
  end
  if $phase eq 180
    set sign = -1
    set name = ota{$amp}
  else
    set sign = 1
    set name = ota{$amp}_cm
  end

* voltage injection
  alter @vj{$amp}p[acmag] = 1
  alter @vj{$amp}n[acmag] = 1
  alter @vj{$amp}n[acphase] = $phase
  alter @ij{$amp}p[acmag] = 0
  alter @ij{$amp}n[acmag] = 0
  ac dec 20 1k 3g
  let tv = -(v(a{$amp}p) + $sign*v(a{$amp}n))/(v({$pin}p) + $sign*v({$pin}n))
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

* the sign at dc tells the loop apart from its positive neighbour
  set right = 1
  if ($amp eq 1) & ($phase eq 180) & (atdc gt 0)
    set right = 0
  end
  if (($amp eq 2) | ($phase eq 0)) & (atdc lt 0)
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
