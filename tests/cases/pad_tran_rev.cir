pad transient, b at the source
.include pad.lib
vsrc vin 0 dc 0 sin(0 0.1 5.9e9 0.3n 0 0)
rs vin p1 50
xpad vout p1 pad
rl vout 0 50
vcc vcc 0 dc 2.5
vmeas vcc m dc 0
rsup m 0 1k
rq2a vcc q2 1.5k
rq2b q2 0 1k
.control
set num_threads=1
set filetype=ascii
tran 1p 4n 0 1p
* ic1 carries a tone that a whole-period mean removes
let ic1 = i(vmeas) + v(vout) * 0.1
let vce_q1 = v(vout) + 1
let vce_q2 = v(q2) + 0.005
* bias devices sit below the tone's peak
let vce_xn = v(q2) - 0.1
let vce_qref = v(q2) - 0.2
let vce_helper = v(q2) - 0.3
write tran.raw v(vin) v(vout) i(vcc) v(vcc) ic1 vce_q1 vce_q2 vce_xn vce_qref vce_helper
.endc
.end
