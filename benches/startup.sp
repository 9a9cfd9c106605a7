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
* half-plane), and with 200 ns steps the cell snaps on at 2.054 V against 2.058 V with Gear
* at 20 ns. The trapezoidal rule rings on stiff nodes after a sharp edge, which the 10 ns
* ramp has: that ramp runs with Gear. After it the cell starts by itself about 230 ns later
* (tt), and Q1's current rises within about 16 ns; a 1 ns step resolves that edge, where a
* 20 ns step stopped one mismatch sample with 'timestep too small'. The PWL's corners are
* breakpoints.
.param tmax={tramp > 1u ? 200n : 1n}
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
print ic_ma vce1_v
.endc
.end
