Amrova bias start-up after a supply ramp from 0 V
.include ../spice/amrova.sp

.param tramp=1e-8
.param tsettle={max(1u, tramp/10)}
.options method=gear reltol=1e-4

VCC vcc 0 pwl(0 0 {tramp} {vdd})
Rsrc rfin 0 50
Xdut rfin rfout vcc 0 amrova
Rload rfout 0 50

* the largest step follows the ramp up to 20 ns: the cell's snap-on near 2 V stops
* ngspice with 'timestep too small' when it is entered from a longer step
.param tmax={min(tramp/400, 20n)}
.tran {tmax} {tramp+tsettle} 0 {tmax}

.control
run
let last = length(time) - 1
let ic_ma = i(l.xdut.lstrap)[last]*1000
let vce1_v = v(xdut.xcore.xstage_c1)[last] - v(xdut.e1)[last]
print ic_ma vce1_v
.endc
.end
