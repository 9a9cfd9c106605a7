Amrova bias start-up after a supply ramp from 0 V
.include ../spice/amrova.sp

.param tramp=1e-8
.param tsettle={max(1u, tramp/10)}
.options method=gear reltol=1e-4

VCC vcc 0 pwl(0 0 {tramp} {vdd})
Rsrc rfin 0 50
Xdut rfin rfout vcc 0 amrova
Rload rfout 0 50

* the largest step follows the ramp, so the 1 ms ramp stays short to simulate
.tran {tramp/400} {tramp+tsettle} 0 {tramp/400}

.control
run
let tend = time[length(time) - 1]
meas tran ic_amp find i(l.xdut.lstrap) at=$&tend
let ic_ma = ic_amp*1000
print ic_ma
.endc
.end
