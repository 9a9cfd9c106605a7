Amrova mixer bias start-up after a supply ramp from 0 V, LO sources at their DC level or running
.include ../spice/mixer_input.sp

.param tramp=1e-8
.param tsettle=1u
* lo_run=1 drives the quadrature LO at lo_dbm from t = 0; 0 leaves the sources at their DC level
.param lo_run=0
.param lo_dbm=0
.param f_lo=5.9e9
.param v_lo={lo_run*sqrt(8*100*1e-3*pwr(10, lo_dbm/10))/2}
.csparam lo_run={lo_run}

VCC vcc 0 pwl(0 0 {tramp} {vdd})
Rsrc rfin 0 50
Xinput rfin e_p e_n tap 0 mixer_input

* mixer_core's four instances, wired here so that each quad's supply has its own probe
Vcelli vcc vcci 0
Vcellq vcc vccq 0
Xcb e_p e_n x_p x_n v_cb 0 mixer_cb
Xqi x_p x_n loip loin bbip bbin lo_cm vcci 0 mixer_quad
Xqq x_p x_n loqp loqn bbqp bbqn lo_cm vccq 0 mixer_quad
Xbias tap v_cb lo_cm vcc 0 mixer_bias

* LO, Q a quarter period behind I
Vlip lip 0 dc 0 sin(0 {v_lo} {f_lo} 0 0 90)
Vlin lin 0 dc 0 sin(0 {v_lo} {f_lo} 0 0 270)
Vlqp lqp 0 dc 0 sin(0 {v_lo} {f_lo} 0 0 0)
Vlqn lqn 0 dc 0 sin(0 {v_lo} {f_lo} 0 0 180)
Rlip lip loip 50
Rlin lin loin 50
Rlqp lqp loqp 50
Rlqn lqn loqn 50

* baseband load
Ri bbip bbin 10k
Rq bbqp bbqn 10k
Cip bbip 0 1p
Cin bbin 0 1p
Cqp bbqp 0 1p
Cqn bbqn 0 1p

* The delta-Vbe cell snaps on near 1.1 V at the hot corners and 1.35 V at tt, with the CB
* devices saturated, and rises within about 20 ns. At that edge the HBTs' self-heating nodes
* stopped ngspice with 'timestep too small' under the trapezoidal rule at 200 to 50 ns steps,
* under Gear at 50 ns and under backward Euler at 50 ns in some corners or samples. Gear at
* 20 ns with reltol=1e-4 passes on the 1 ms ramp, 1 ns steps resolve the edge after the 10 ns
* ramp, and a running LO needs 20 points a period.
.param tmax={lo_run > 0 ? 1/f_lo/20 : tramp > 1u ? 20n : 1n}
.tran {tmax} {tramp+tsettle} 0 {tmax}
.options method=gear reltol=1e-4 rshunt=1e12
.save vcelli#branch vcellq#branch v_cb lo_cm

.control
set num_threads=1
run
* each quad's supply current at the end; with the LO running it ripples at four times f_LO,
* so it is averaged over the last 100 ns
let last = length(time) - 1
let celli_a = vcelli#branch[last]
let cellq_a = vcellq#branch[last]
if lo_run > 0
  let stop = time[last]
  let start = stop - 100e-9
  meas tran celli_a avg vcelli#branch from=$&start to=$&stop
  meas tran cellq_a avg vcellq#branch from=$&start to=$&stop
end
let celli_ma = celli_a*1000
let cellq_ma = cellq_a*1000
let tail_ma = celli_ma
if cellq_ma < celli_ma
  let tail_ma = cellq_ma
end
let vcb_v = v_cb[last]
let locm_v = lo_cm[last]
print tail_ma celli_ma cellq_ma vcb_v locm_v
.endc
.end
