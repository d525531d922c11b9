.subckt bias4 iref ib1 ib2 ib3 ib4 vdd vss

* reference diode, 10 uA from the pin
xm1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* 20 uA into the pmos diode, long channel for mirror accuracy
xm2 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
xm3 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32

* pmos diode and one 20 uA source per amp, w/l 80/1 keeps vsg near 1.2 V at ss, -40 C
xm4 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=10.44 as=13.05 pd=43.48 ps=56.3
xm5 ib1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=10.44 as=13.05 pd=43.48 ps=56.3
xm6 ib2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=10.44 as=13.05 pd=43.48 ps=56.3
xm7 ib3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=10.44 as=13.05 pd=43.48 ps=56.3
xm8 ib4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=10.44 as=13.05 pd=43.48 ps=56.3

* row end dummies
* drawn one finger wide at each end of both mirror rows, and shorted to their rail so that lvs drops them
xmd1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ finger of xm1, west end
xmd2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=11.16 ps=11.16 $ finger of xm1, east end
xmd3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ finger of xm4, west end
xmd4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ finger of xm4, east end
.ends bias4
