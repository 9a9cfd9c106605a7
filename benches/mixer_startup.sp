Amrova mixer bias start-up after a supply ramp from 0 V, LO sources at their DC level
.include ../spice/mixer_input.sp

.param tramp=1e-8
.param tsettle=1u

VCC vcc 0 pwl(0 0 {tramp} {vdd})
Rsrc rfin 0 50
Xinput rfin e_p e_n tap 0 mixer_input

* mixer_core's three instances, wired here so that each cell's supply has its own probe:
* the two cells share every pin of mixer_core
Vcelli vcc vcci 0
Vcellq vcc vccq 0
Xi e_p e_n loip loin bbip bbin v_cb lo_cm vcci 0 gilbert
Xq e_p e_n loqp loqn bbqp bbqn v_cb lo_cm vccq 0 gilbert
Xbias tap v_cb lo_cm vcc 0 mixer_bias

* LO sources at their DC level
Rlip loip 0 50
Rlin loin 0 50
Rlqp loqp 0 50
Rlqn loqn 0 50

* baseband load
Ri bbip bbin 10k
Rq bbqp bbqn 10k
Cip bbip 0 1p
Cin bbin 0 1p
Cqp bbqp 0 1p
Cqn bbqn 0 1p

* The delta-Vbe cell snaps on near 1.1 V at the hot corners and 1.35 V at tt, with the CB
* devices saturated, and rises within about 20 ns. At that edge the HBTs' self-heating nodes
* stopped ngspice with 'timestep too small' under the trapezoidal rule of startup.sp at 200
* to 50 ns steps, under Gear at 50 ns and under backward Euler at 50 ns in some corners or
* samples; the same runs with self-heating off passed. Gear at 20 ns with reltol=1e-4 passes
* every corner and sample on the 1 ms ramp, and 1 ns steps resolve the edge after the 10 ns
* ramp.
.param tmax={tramp > 1u ? 20n : 1n}
.tran {tmax} {tramp+tsettle} 0 {tmax}
.options method=gear reltol=1e-4 rshunt=1e12
.save vcelli#branch vcellq#branch v_cb lo_cm

.control
set num_threads=1
run
let last = length(time) - 1
let celli_ma = vcelli#branch[last]*1000
let cellq_ma = vcellq#branch[last]*1000
let tail_ma = celli_ma
if cellq_ma < celli_ma
  let tail_ma = cellq_ma
end
let vcb_v = v_cb[last]
let locm_v = lo_cm[last]
print tail_ma celli_ma cellq_ma vcb_v locm_v
.endc
.end
