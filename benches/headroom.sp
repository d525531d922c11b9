PauBasebandTrim headroom: common-mode target lowered until the filter fails
.include code.spice
.include supplies.spice
.include ../spice/network.spice
.include ../spice/filter.spice

* inputs ride on vcm, as they would behind the previous stage
vinp srcp vcmsrc dc 0 ac 0.5
vinn srcn vcmsrc dc 0 ac 0.5 180
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter

.control
set num_threads=1
save outp outn xdut.o1p xdut.o1n vcm

* reference at the target
op
let cm1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
let cm2 = abs((v(outp) + v(outn))/2 - v(vcm))
if (cm1 lt 0.02) & (cm2 lt 0.02)
  ac lin 1 100k 100k
  let gain = db(v(outp) - v(outn))
  set reference = "$&gain"
  set good = 0.9
  set failed = 0

* 10 mV steps down, stop at the first failing step
  repeat 40
    if $failed eq 0
      let level = $good - 0.01
      set level = "$&level"
      alter vref = $level
      op
      let e1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
      let e2 = abs((v(outp) + v(outn))/2 - v(vcm))
      let worst = vecmax(e1)
      if e2 gt e1
        let worst = vecmax(e2)
      end
      set cmworst = "$&worst"
      ac lin 1 100k 100k
      let loss = $reference - db(v(outp) - v(outn))
      if (loss gt 0.1) | ($cmworst gt 0.02)
        set failed = 1
      else
        set good = $level
      end
    end
  end
  let margin_mv = 1000*(0.9 - $good)
  print margin_mv
else
  echo "error: the filter sits in a dc state off vcm"
  print cm1 cm2
end
.endc
.end
