PauBasebandTrim bias4: output currents of the fourth order's mirror tree into the amps' bias diodes

* supply and reference, the pin current measured through vpin
vsup vdd 0 {vdd}
iref vdd isrc 10u
rref vdd isrc 100meg
vpin isrc iref 0
xdut iref ib1 ib2 ib3 ib4 vdd 0 bias4

* loads: the amp's 20 uA input diode, xmb of spice/amp.spice
vm1 ib1 l1 0
vm2 ib2 l2 0
vm3 ib3 l3 0
vm4 ib4 l4 0
xmb1 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xmb2 l2 l2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xmb3 l3 l3 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xmb4 l4 l4 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

.control
set num_threads=1
save iref ib1 xdut.pgate vpin#branch vm1#branch vm2#branch vm3#branch vm4#branch
op

* each output against twice the current that enters the pin
let ib1_error_pct = 100*(i(vm1)/(2*i(vpin)) - 1)
let ib2_error_pct = 100*(i(vm2)/(2*i(vpin)) - 1)
let ib3_error_pct = 100*(i(vm3)/(2*i(vpin)) - 1)
let ib4_error_pct = 100*(i(vm4)/(2*i(vpin)) - 1)
let error_pct = ib1_error_pct
if abs(ib2_error_pct) gt abs(error_pct)
  let error_pct = ib2_error_pct
end
if abs(ib3_error_pct) gt abs(error_pct)
  let error_pct = ib3_error_pct
end
if abs(ib4_error_pct) gt abs(error_pct)
  let error_pct = ib4_error_pct
end
let iref_ua = 1e6*i(vpin)
let iref_v = v(iref)
let pgate_v = v(xdut.pgate)
let ib1_v = v(ib1)
print iref_ua iref_v pgate_v ib1_v ib1_error_pct ib2_error_pct ib3_error_pct ib4_error_pct error_pct
.endc
.end
