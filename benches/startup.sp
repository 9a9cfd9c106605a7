Amrova bias start-up after a supply ramp from 0 V
.include ../spice/amrova.sp

.param tramp=1e-8
* Q1 is read 1 us after the ramp: the helper loop settles a kick within 0.1 us (loop bench),
* and after the 10 ns ramp Q1 is within 0.1 % of its final current 0.5 us after the ramp (tt)
.param tsettle=1u

VCC vcc 0 pwl(0 0 {tramp} {vdd})
Rsrc rfin 0 50
Xdut rfin rfout vcc 0 amrova
Rload rfout 0 50

* On the 1 ms ramp the PTAT cell passes through a partly-on state that turns unstable near
* 2.05 V (tt) and grows out of it with a time constant of about 30 ns. Gear's formula damps
* a growing mode once the step is long against it: with 200 ns steps it held the cell on the
* unstable branch up to 2.17 V, and such late snap-ons have stopped ngspice with 'timestep
* too small'. The trapezoidal rule shows growth at any step (its stable region is the left
* half-plane). The trapezoidal rule rings on stiff nodes after a sharp edge, which the 10 ns
* ramp has: that ramp runs with Gear. After it the cell starts by itself about 230 ns later
* (tt), and Q1's current rises within about 16 ns; a 1 ns step resolves that edge, where a
* 20 ns step stopped one mismatch sample with 'timestep too small'. The PWL's corners are
* breakpoints.
.param tmax={tramp > 1u ? 200n : 1n}

* Step pacer for the 1 ms ramp. Before the snap, Q1's current swings by up to some tens of uA
* at 1 to 3 MHz while the cell is partly on. The 200 ns cap leaves that unresolved, and at
* the snap ngspice has cut the step to 2.5e-19 s without converging and stopped with
* 'timestep too small' (ss_cold and ff_hot). The triangle's peaks are breakpoints, one a
* period: 20 ns steps from the first time Q1's Vbe passes its value at about 1 uA until the
* supply draws 1 mA (at most 0.3 mA until Q1 passes 0.1 mA, and 4 mA or more from 1 us
* later, at every corner), and truncation error with the 200 ns cap elsewhere. Q1's Vbe at
* 1 uA is a line through the five corners' runs: 0.70 V at -40 C, 0.586 V at 27 C, 0.42 V
* at 125 C. The latch holds the pacer on through the swings. Nothing here loads the circuit.
.param pace_on={tramp > 1u}
Blatch 0 pace_lat i = {pace_on} * 10u * (v(pace_lat) < 1)
+ * (v(xdut.b1) - v(xdut.e1) > 0.586 - 1.7m * (temper - 27))
Clatch pace_lat 0 1p
Rlatch pace_lat 0 1e12
Bpace pace_in 0 v = {pace_on} * (v(pace_lat) > 0.5) * (-i(VCC) < 1m)
Apace pace_in pace pacer
.model pacer triangle(cntl_array=[0 0.5 0.51 1] freq_array=[1e4 1e4 50e6 50e6]
+ out_low=0 out_high=1 duty_cycle=0.5)
Rpace pace 0 1k
* an XSPICE device would otherwise cut trtol to 1 for the whole circuit
.options xtrtol=7
.csparam ramp_s={tramp}
.tran {tmax} {tramp+tsettle} 0 {tmax}
.save l.xdut.lstrap#branch xdut.xcore.xstage_c1 xdut.e1

.control
set num_threads=1
if ramp_s > 1e-6
  option method=trap
else
  option method=gear
end
run
let last = length(time) - 1
let ic_ma = i(l.xdut.lstrap)[last]*1000
let vce1_v = v(xdut.xcore.xstage_c1)[last] - v(xdut.e1)[last]
* on the 1 ms ramp the figures stand only if no step over 25 ns came within 2 us before Q1's
* current passed 0.1 mA, so that no snap is crossed in coarse steps unnoticed
let paced = 1
if ramp_s > 1e-6
  if ic_ma > 0.1
    let index = vector(length(time))
    let k_snap = vecmin(index + 1e9 * (i(l.xdut.lstrap) lt 0.1e-3))
    let t_look = time[k_snap] - 2e-6
    let k_look = vecmin(index + 1e9 * (time lt t_look))
    let k_from = k_look + 1
    let k_to = k_snap - 1
    let steps = time[k_from,k_snap] - time[k_look,k_to]
    let longest = vecmax(steps)
    if longest > 25e-9
      let paced = 0
      let t_snap = time[k_snap]
      echo startup: a $&longest s step came within 2 us of the snap at $&t_snap s
    end
  end
end
if paced > 0
  print ic_ma vce1_v
end
.endc
.end
