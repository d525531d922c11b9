PauBasebandTrim bias: output currents of the mirror tree into the amps' bias diodes

* supply and reference, the pin current measured through vpin
vsup vdd 0 {vdd}
iref vdd isrc 10u
rref vdd isrc 100meg
vpin isrc iref 0
xdut iref ib1 ib2 vdd 0 bias

* loads: the amp's 20 uA input diode, xmb of spice/amp.spice
vm1 ib1 l1 0
vm2 ib2 l2 0
xmb1 l1 l1 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48
xmb2 l2 l2 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48

.control
set num_threads=1
save iref ib1 xdut.pgate vpin#branch vm1#branch vm2#branch
op

* each output against twice the current that enters the pin
let ib1_error_pct = 100*(i(vm1)/(2*i(vpin)) - 1)
let ib2_error_pct = 100*(i(vm2)/(2*i(vpin)) - 1)
let error_pct = ib1_error_pct
if abs(ib2_error_pct) gt abs(ib1_error_pct)
  let error_pct = ib2_error_pct
end
let iref_ua = 1e6*i(vpin)
let iref_v = v(iref)
let pgate_v = v(xdut.pgate)
let ib1_v = v(ib1)
print iref_ua iref_v pgate_v ib1_v ib1_error_pct ib2_error_pct error_pct
.endc
.end
