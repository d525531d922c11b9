PauBasebandTrim headroom: common-mode target lowered until a pair, tail, cmfb or pmos gate stack device leaves saturation
.include code.spice
.include supplies.spice
.include ../spice/network.spice
.include ../spice/filter.spice

* replica sizes, each device line copied from spice/amp.spice, which they must follow
* sizes stay literal: an expression can round l=0.25 across a model bin edge, a few mv of vth off the amp
.subckt size0 d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=192 l=1 nf=16 ad=27.84 as=31.32 pd=201.3 ps=226.4
.ends size0
.subckt size1 d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=60 ad=87 as=89.9 pd=634.8 ps=656
.ends size1
.subckt size9 d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
.ends size9
.subckt size111 d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=63.48 ps=84.64
.ends size111
.subckt size112 d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
.ends size112
.subckt size14 d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16
.ends size14
.subckt size16 d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=9.16 ps=9.16
.ends size16
.subckt size12 d g s b
xm d g s b sky130_fd_pr__pfet_01v8 w=7.5 l=0.75 nf=1 ad=2.175 as=2.175 pd=16.16 ps=16.16
.ends size12
.subckt size12c d g s b
xm d g s b sky130_fd_pr__pfet_01v8 w=37 l=0.15 nf=4 ad=5.365 as=8.047 pd=39.32 ps=58.98
.ends size12c
.subckt size17 d g s b
xm d g s b sky130_fd_pr__pfet_01v8 w=16 l=4 nf=2 ad=2.32 as=4.64 pd=17.16 ps=34.32
.ends size17
.subckt size19 d g s b
xm d g s b sky130_fd_pr__pfet_01v8 w=120 l=4 nf=12 ad=17.4 as=20.3 pd=126.96 ps=148.12
.ends size19
.subckt sizebp d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
.ends sizebp
.subckt sizebc d g s b
xm d g s b sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=21.16 ps=42.32
.ends sizebc
.subckt size31 d g s b
xm d g s b sky130_fd_pr__pfet_01v8 w=150 l=3 nf=20 ad=21.75 as=23.92 pd=161.6 ps=177.8
.ends size31
.subckt size41 d g s b
xm d g s b sky130_fd_pr__pfet_01v8 w=34.5 l=0.75 nf=6 ad=5.002 as=6.67 pd=37.98 ps=50.64
.ends size41

* inputs ride on vcm, as they would behind the previous stage
vinp srcp vcmsrc 0
vinn srcn vcmsrc 0
xdut inp inn outp outn vcm iref d0 d1 d2 d3 d4 vdd 0 filter

* replicas
* device names inside the amp change on extraction, so each watched device is copied here with its
* terminals driven from the amp's nets through vcvs, which load nothing in the filter
.subckt copy d g s b dr gr sr br
ed dr 0 d 0 1
eg gr 0 g 0 1
es sr 0 s 0 1
eb br 0 b 0 1
.ends copy

* pair, tail and cmfb amplifier of xa1
xc1m0 xdut.xa1.tail xdut.ib1 0 0 w1m0_d w1m0_g w1m0_s w1m0_b copy
xw1m0 w1m0_d w1m0_g w1m0_s w1m0_b size0
xc1m1 xdut.xa1.b1 xdut.s1p xdut.xa1.tail 0 w1m1_d w1m1_g w1m1_s w1m1_b copy
xw1m1 w1m1_d w1m1_g w1m1_s w1m1_b size1
xc1m2 xdut.xa1.b2 xdut.s1n xdut.xa1.tail 0 w1m2_d w1m2_g w1m2_s w1m2_b copy
xw1m2 w1m2_d w1m2_g w1m2_s w1m2_b size1
xc1m9 xdut.xa1.steer xdut.xa1.sense xdut.xa1.cmtail1 0 w1m9_d w1m9_g w1m9_s w1m9_b copy
xw1m9 w1m9_d w1m9_g w1m9_s w1m9_b size9
xc1m10 xdut.xa1.steerref vcm xdut.xa1.cmtail2 0 w1m10_d w1m10_g w1m10_s w1m10_b copy
xw1m10 w1m10_d w1m10_g w1m10_s w1m10_b size9
xc1m111 xdut.xa1.cmtail1 xdut.ib1 0 0 w1m111_d w1m111_g w1m111_s w1m111_b copy
xw1m111 w1m111_d w1m111_g w1m111_s w1m111_b size111
xc1m112 xdut.xa1.cmtail2 xdut.ib1 0 0 w1m112_d w1m112_g w1m112_s w1m112_b copy
xw1m112 w1m112_d w1m112_g w1m112_s w1m112_b size112
xc1m14 xdut.xa1.cmmir xdut.xa1.sense xdut.xa1.cmtail3 0 w1m14_d w1m14_g w1m14_s w1m14_b copy
xw1m14 w1m14_d w1m14_g w1m14_s w1m14_b size14
xc1m15 xdut.xa1.cmint vcm xdut.xa1.cmtail3 0 w1m15_d w1m15_g w1m15_s w1m15_b copy
xw1m15 w1m15_d w1m15_g w1m15_s w1m15_b size14
xc1m16 xdut.xa1.cmtail3 xdut.ib1 0 0 w1m16_d w1m16_g w1m16_s w1m16_b copy
xw1m16 w1m16_d w1m16_g w1m16_s w1m16_b size16
xc1m12 xdut.xa1.steerb xdut.xa1.steer vdd vdd w1m12_d w1m12_g w1m12_s w1m12_b copy
xw1m12 w1m12_d w1m12_g w1m12_s w1m12_b size12
xc1m12c xdut.xa1.steer xdut.xa1.vbc xdut.xa1.steerb vdd w1m12c_d w1m12c_g w1m12c_s w1m12c_b copy
xw1m12c w1m12c_d w1m12c_g w1m12c_s w1m12c_b size12c
xc1m13 xdut.xa1.refb xdut.xa1.steerref vdd vdd w1m13_d w1m13_g w1m13_s w1m13_b copy
xw1m13 w1m13_d w1m13_g w1m13_s w1m13_b size12
xc1m13c xdut.xa1.steerref xdut.xa1.vbc xdut.xa1.refb vdd w1m13c_d w1m13c_g w1m13c_s w1m13c_b copy
xw1m13c w1m13c_d w1m13c_g w1m13c_s w1m13c_b size12c
xc1m17 xdut.xa1.cmmir xdut.xa1.cmmir vdd vdd w1m17_d w1m17_g w1m17_s w1m17_b copy
xw1m17 w1m17_d w1m17_g w1m17_s w1m17_b size17
xc1m18 xdut.xa1.cmint xdut.xa1.cmmir vdd vdd w1m18_d w1m18_g w1m18_s w1m18_b copy
xw1m18 w1m18_d w1m18_g w1m18_s w1m18_b size17
xc1m19 xdut.xa1.steer xdut.xa1.cmint vdd vdd w1m19_d w1m19_g w1m19_s w1m19_b copy
xw1m19 w1m19_d w1m19_g w1m19_s w1m19_b size19

* pmos gate stack of xa1
xc1mbp xdut.xa1.vbp xdut.ib1 0 0 w1mbp_d w1mbp_g w1mbp_s w1mbp_b copy
xw1mbp w1mbp_d w1mbp_g w1mbp_s w1mbp_b sizebp
xc1mbc xdut.xa1.vbc xdut.ib1 0 0 w1mbc_d w1mbc_g w1mbc_s w1mbc_b copy
xw1mbc w1mbc_d w1mbc_g w1mbc_s w1mbc_b sizebc
xc1m31 xdut.xa1.b1 xdut.xa1.vbp vdd vdd w1m31_d w1m31_g w1m31_s w1m31_b copy
xw1m31 w1m31_d w1m31_g w1m31_s w1m31_b size31
xc1m32 xdut.xa1.b2 xdut.xa1.vbp vdd vdd w1m32_d w1m32_g w1m32_s w1m32_b copy
xw1m32 w1m32_d w1m32_g w1m32_s w1m32_b size31
xc1m41 xdut.xa1.b1 xdut.xa1.steer vdd vdd w1m41_d w1m41_g w1m41_s w1m41_b copy
xw1m41 w1m41_d w1m41_g w1m41_s w1m41_b size41
xc1m42 xdut.xa1.b2 xdut.xa1.steer vdd vdd w1m42_d w1m42_g w1m42_s w1m42_b copy
xw1m42 w1m42_d w1m42_g w1m42_s w1m42_b size41

* the same of xa2
xc2m0 xdut.xa2.tail xdut.ib2 0 0 w2m0_d w2m0_g w2m0_s w2m0_b copy
xw2m0 w2m0_d w2m0_g w2m0_s w2m0_b size0
xc2m1 xdut.xa2.b1 xdut.s2p xdut.xa2.tail 0 w2m1_d w2m1_g w2m1_s w2m1_b copy
xw2m1 w2m1_d w2m1_g w2m1_s w2m1_b size1
xc2m2 xdut.xa2.b2 xdut.s2n xdut.xa2.tail 0 w2m2_d w2m2_g w2m2_s w2m2_b copy
xw2m2 w2m2_d w2m2_g w2m2_s w2m2_b size1
xc2m9 xdut.xa2.steer xdut.xa2.sense xdut.xa2.cmtail1 0 w2m9_d w2m9_g w2m9_s w2m9_b copy
xw2m9 w2m9_d w2m9_g w2m9_s w2m9_b size9
xc2m10 xdut.xa2.steerref vcm xdut.xa2.cmtail2 0 w2m10_d w2m10_g w2m10_s w2m10_b copy
xw2m10 w2m10_d w2m10_g w2m10_s w2m10_b size9
xc2m111 xdut.xa2.cmtail1 xdut.ib2 0 0 w2m111_d w2m111_g w2m111_s w2m111_b copy
xw2m111 w2m111_d w2m111_g w2m111_s w2m111_b size111
xc2m112 xdut.xa2.cmtail2 xdut.ib2 0 0 w2m112_d w2m112_g w2m112_s w2m112_b copy
xw2m112 w2m112_d w2m112_g w2m112_s w2m112_b size112
xc2m14 xdut.xa2.cmmir xdut.xa2.sense xdut.xa2.cmtail3 0 w2m14_d w2m14_g w2m14_s w2m14_b copy
xw2m14 w2m14_d w2m14_g w2m14_s w2m14_b size14
xc2m15 xdut.xa2.cmint vcm xdut.xa2.cmtail3 0 w2m15_d w2m15_g w2m15_s w2m15_b copy
xw2m15 w2m15_d w2m15_g w2m15_s w2m15_b size14
xc2m16 xdut.xa2.cmtail3 xdut.ib2 0 0 w2m16_d w2m16_g w2m16_s w2m16_b copy
xw2m16 w2m16_d w2m16_g w2m16_s w2m16_b size16
xc2m12 xdut.xa2.steerb xdut.xa2.steer vdd vdd w2m12_d w2m12_g w2m12_s w2m12_b copy
xw2m12 w2m12_d w2m12_g w2m12_s w2m12_b size12
xc2m12c xdut.xa2.steer xdut.xa2.vbc xdut.xa2.steerb vdd w2m12c_d w2m12c_g w2m12c_s w2m12c_b copy
xw2m12c w2m12c_d w2m12c_g w2m12c_s w2m12c_b size12c
xc2m13 xdut.xa2.refb xdut.xa2.steerref vdd vdd w2m13_d w2m13_g w2m13_s w2m13_b copy
xw2m13 w2m13_d w2m13_g w2m13_s w2m13_b size12
xc2m13c xdut.xa2.steerref xdut.xa2.vbc xdut.xa2.refb vdd w2m13c_d w2m13c_g w2m13c_s w2m13c_b copy
xw2m13c w2m13c_d w2m13c_g w2m13c_s w2m13c_b size12c
xc2m17 xdut.xa2.cmmir xdut.xa2.cmmir vdd vdd w2m17_d w2m17_g w2m17_s w2m17_b copy
xw2m17 w2m17_d w2m17_g w2m17_s w2m17_b size17
xc2m18 xdut.xa2.cmint xdut.xa2.cmmir vdd vdd w2m18_d w2m18_g w2m18_s w2m18_b copy
xw2m18 w2m18_d w2m18_g w2m18_s w2m18_b size17
xc2m19 xdut.xa2.steer xdut.xa2.cmint vdd vdd w2m19_d w2m19_g w2m19_s w2m19_b copy
xw2m19 w2m19_d w2m19_g w2m19_s w2m19_b size19

* gate stack of xa2
xc2mbp xdut.xa2.vbp xdut.ib2 0 0 w2mbp_d w2mbp_g w2mbp_s w2mbp_b copy
xw2mbp w2mbp_d w2mbp_g w2mbp_s w2mbp_b sizebp
xc2mbc xdut.xa2.vbc xdut.ib2 0 0 w2mbc_d w2mbc_g w2mbc_s w2mbc_b copy
xw2mbc w2mbc_d w2mbc_g w2mbc_s w2mbc_b sizebc
xc2m31 xdut.xa2.b1 xdut.xa2.vbp vdd vdd w2m31_d w2m31_g w2m31_s w2m31_b copy
xw2m31 w2m31_d w2m31_g w2m31_s w2m31_b size31
xc2m32 xdut.xa2.b2 xdut.xa2.vbp vdd vdd w2m32_d w2m32_g w2m32_s w2m32_b copy
xw2m32 w2m32_d w2m32_g w2m32_s w2m32_b size31
xc2m41 xdut.xa2.b1 xdut.xa2.steer vdd vdd w2m41_d w2m41_g w2m41_s w2m41_b copy
xw2m41 w2m41_d w2m41_g w2m41_s w2m41_b size41
xc2m42 xdut.xa2.b2 xdut.xa2.steer vdd vdd w2m42_d w2m42_g w2m42_s w2m42_b copy
xw2m42 w2m42_d w2m42_g w2m42_s w2m42_b size41

* KLU: the same results as ngspice's default solver on this circuit in about half the time (not for .noise)
.option klu

.control
set num_threads=1
save outp outn xdut.o1p xdut.o1n vcm
set nmos = ( m0 m1 m2 m9 m10 m111 m112 m14 m15 m16 mbp mbc )
set pmos = ( m12 m12c m13 m13c m17 m18 m19 m31 m32 m41 m42 )

* dc state at the target
op
let cm1 = abs((v(xdut.o1p) + v(xdut.o1n))/2 - v(vcm))
let cm2 = abs((v(outp) + v(outn))/2 - v(vcm))
if (cm1 ge 0.02) | (cm2 ge 0.02)
  echo "error: the filter sits in a dc state off vcm"
  print cm1 cm2
  quit 1
end
foreach amp 1 2
  foreach dev $nmos
    let room{$amp}{$dev} = @m.xw{$amp}{$dev}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xw{$amp}{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach dev $pmos
    let room{$amp}{$dev} = @m.xw{$amp}{$dev}.xm.msky130_fd_pr__pfet_01v8[vds] - @m.xw{$amp}{$dev}.xm.msky130_fd_pr__pfet_01v8[vdsat]
  end
end
set target = $curplot

* 10 mV steps down, stop at the first step that leaves a device out of saturation
set good = 0.9
set failed = 0
set limit = none
repeat 40
  if $failed eq 0
    let level = $good - 0.01
    set level = "$&level"
    alter vref = $level
    op
    let worst = 1
    foreach amp 1 2
      foreach dev $nmos
        let room = @m.xw{$amp}{$dev}.xm.msky130_fd_pr__nfet_01v8[vds] - @m.xw{$amp}{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat]
        if room lt worst
          let worst = room
          set limit = xa{$amp}.x{$dev}
          set limitvec = room{$amp}{$dev}
        end
      end
      foreach dev $pmos
        let room = @m.xw{$amp}{$dev}.xm.msky130_fd_pr__pfet_01v8[vds] - @m.xw{$amp}{$dev}.xm.msky130_fd_pr__pfet_01v8[vdsat]
        if room lt worst
          let worst = room
          set limit = xa{$amp}.x{$dev}
          set limitvec = room{$amp}{$dev}
        end
      end
    end
    if worst lt 0
      set failed = 1
    else
      set good = $level
    end
  end
end

let margin_mv = 1000*(0.9 - $good)
print margin_mv
if $failed eq 1
  let target_mv = 1000*{$target}.{$limitvec}
  echo "limited by $limit, vds - vdsat $&target_mv mV at the target"
else
  echo "no watched device leaves saturation down to $good V"
end
.endc
.end
