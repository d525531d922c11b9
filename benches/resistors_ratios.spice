* each resistor alone between ideal sources, 10 mV across it at the common mode
* rq shares o1n with r2, so its current is the o1n source's less r2's
vinp inp 0 0.91
vinn inn 0 0.91
vs1p s1p 0 0.9
vs1n s1n 0 0.9
vo1p o1p 0 0.91
vo1n o1n 0 0.91
vs2p s2p 0 0.9
vs2n s2n 0 0.9
voutp outp 0 0.91
voutn outn 0 0.91

.control
set num_threads=1
op

* values in ohm
let r1p = 0.01/(-i(vinp))
let r1n = 0.01/(-i(vinn))
let r2p = 0.01/i(vs2n)
let r2n = 0.01/i(vs2p)
let rqp = 0.01/(-i(vo1n) - i(vs2n))
let rqn = 0.01/(-i(vo1p) - i(vs2p))
let r3p = 0.01/(-i(voutn))
let r3n = 0.01/(-i(voutp))
print r1p r1n rqp rqn r2p r2n r3p r3n

* ratio errors in percent against the design values of the row
let q_p_pct = 100*((rqp/r2p)/(rq_design/r2_design) - 1)
let q_n_pct = 100*((rqn/r2n)/(rq_design/r2_design) - 1)
let r3_p_pct = 100*((r3p/r2p)/(r3_design/r2_design) - 1)
let r3_n_pct = 100*((r3n/r2n)/(r3_design/r2_design) - 1)
let r1_p_pct = 100*((r1p/r3p)/(r1_design/r3_design) - 1)
let r1_n_pct = 100*((r1n/r3n)/(r1_design/r3_design) - 1)
print q_p_pct q_n_pct r3_p_pct r3_n_pct r1_p_pct r1_n_pct
let errors = vector(6)
let errors[0] = abs(q_p_pct)
let errors[1] = abs(q_n_pct)
let errors[2] = abs(r3_p_pct)
let errors[3] = abs(r3_n_pct)
let errors[4] = abs(r1_p_pct)
let errors[5] = abs(r1_n_pct)
let ratio_error_pct = vecmax(errors)
print ratio_error_pct
.endc
