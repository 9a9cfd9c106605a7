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
.csparam tramp={tramp}
.csparam tstop={tramp+tsettle}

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

* step pacer
* near the cell's snap on the slow ramp, a step attempt much over 20 ns can fail Newton, and the
* retries start from a solution that the HBTs' thermal limiter has left as NaN, so the run stops.
* the corners of this triangle are breakpoints, and its rate follows the cell: 200 ns steps on
* the partly-on branch, 10 ns once the start-up node has fallen 1 mV below its peak (8 to 17 us
* before the snap), truncation error alone elsewhere. attempts are at most twice the last step.
.param pace_on={tramp > 1u}
Bpeak 0 st_peak i = {pace_on} * (v(xbias.st) - v(st_peak)) * max(v(xbias.st) > v(st_peak), i(vcelli) < 2u)
Cpeak st_peak 0 1n

* the start-up node rises again as the cell snaps, so the fall is latched
Bfall 0 st_fall i = {pace_on} * 10u * (i(vcelli) > 2u) * (v(st_peak) - v(xbias.st) > 1m) * (v(st_fall) < 1)
Cfall st_fall 0 1p
Bpace pace_in 0 v = {pace_on} * (i(vcelli) > 2u) * (i(vcelli) < 0.3m) * (1 + (v(st_fall) > 0.5))
Apace pace_in pace pacer
.model pacer triangle(cntl_array=[0 0.5 0.51 1.5 1.51 3] freq_array=[1e4 1e4 5e6 5e6 100e6 100e6]
+ out_low=0 out_high=1 duty_cycle=0.5)
Rpace pace 0 1k

* 1 ns steps resolve the cell's edge after the 10 ns ramp and a running LO needs 20 points a
* period
.param tmax={lo_run > 0 ? 1/f_lo/20 : tramp > 1u ? 10u : 1n}
.tran {tmax} {tramp+tsettle} 0 {tmax}
.csparam tmax={tmax}
* an XSPICE device would otherwise cut trtol to 1 for the whole circuit
.options method=gear reltol=1e-4 rshunt=1e12 xtrtol=7
.save vcelli#branch vcellq#branch v_cb lo_cm

.control
set num_threads=1

* with the LO at its DC level every source is zero at t = 0, so uic starts from the exact
* state and skips an operating point that needed gmin stepping
if lo_run > 0
  run
else
  tran $&tmax $&tstop 0 $&tmax uic
end
let last = length(time) - 1

* a run that stopped short prints no figure
if time[last] < tstop - 1e-12
  let t_end = time[last]
  echo mixer_startup: the transient stopped at $&t_end s of $&tstop s
else

  * each quad's supply current at the end; with the LO running it ripples at four times f_LO,
  * so it is averaged over the last 100 ns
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

  * on the slow ramp the figures stand only if the pacer held 10 ns steps for the last 3 us
  * before the cell passed 0.3 mA, so that no snap is crossed in coarse steps unnoticed
  let paced = 1
  if tramp > 1e-6
    if celli_a > 0.3e-3
      let index = vector(length(time))
      let k_snap = vecmin(index + 1e9 * (vcelli#branch lt 0.3e-3))
      let t_look = time[k_snap] - 3e-6
      let k_look = vecmin(index + 1e9 * (time lt t_look))
      let k_from = k_look + 1
      let k_to = k_snap - 1
      let steps = time[k_from,k_snap] - time[k_look,k_to]
      let longest = vecmax(steps)
      if longest > 12e-9
        let paced = 0
        let t_snap = time[k_snap]
        echo mixer_startup: a $&longest s step came within 3 us of the snap at $&t_snap s
      end
    end
  end
  if paced > 0
    print tail_ma celli_ma cellq_ma vcb_v locm_v
  end
end
.endc
.end
