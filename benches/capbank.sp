PauBasebandTrim capbank: capacitance span of one bank between codes 0 and 31

* each bank sits at the filter's operating point: sum held at 0.9 V as the amp's virtual ground
* holds it, out driven by a plain source standing for the amp's output, code pins through 1 kOhm
vsup vdd 0 {vdd}

* code 0
vsum0 sum0 0 0.9
vout0 out0 0 dc 0.9 ac 1
rl00 low0 0 1k
rl01 low1 0 1k
rl02 low2 0 1k
rl03 low3 0 1k
rl04 low4 0 1k
xlow sum0 out0 low0 low1 low2 low3 low4 vdd 0 capbank

* code 31
vsum31 sum31 0 0.9
vout31 out31 0 dc 0.9 ac 1
rh0 vdd high0 1k
rh1 vdd high1 1k
rh2 vdd high2 1k
rh3 vdd high3 1k
rh4 vdd high4 1k
xhigh sum31 out31 high0 high1 high2 high3 high4 vdd 0 capbank

* switch well: vdd of a third bank carries the signal, out and sum are held
vsupw vddw 0 dc {vdd} ac 1
vsumw sumw 0 0.9
voutw outw 0 0.9
rw0 codew 0 1k
xwell sumw outw codew codew codew codew codew vddw 0 capbank

.control
set num_threads=1
save vsum0#branch vsum31#branch vsumw#branch
ac lin 1 2meg 2meg
let w = 2*pi*mean(real(frequency))
let c0 = mean(abs(imag(vsum0#branch)))/w
let c31 = mean(abs(imag(vsum31#branch)))/w
let cwell = mean(abs(imag(vsumw#branch)))/w
let c0_pf = c0*1e12
let c31_pf = c31*1e12
let sum_vdd_ff = cwell*1e15
print c0_pf c31_pf sum_vdd_ff

* the p-well under the switches is on sum and its junction to the deep n-well comes only
* from the extraction: a bank whose sum sees less than the 94 fF that the schematic used to
* carry for it has lost that junction, and the run stops
if sum_vdd_ff lt 94
  echo "error: the switch well junction is missing from sum"
  quit 1
end

let ratio = c31/c0
echo span_ratio = $&ratio
.endc
.end
