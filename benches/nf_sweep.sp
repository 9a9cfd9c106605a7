Amrova noise figure from 1 to 12 GHz, source and load noiseless
.include ../spice/amrova.sp
.options sparse

VCC vcc 0 {vdd}
Vsrc vin 0 dc 0 ac 1
Rsrc vin rfin 50 noisy=0
Xdut rfin rfout vcc 0 amrova
Rload rfout 0 50 noisy=0

.control
noise v(rfout) Vsrc lin 111 1G 12G
setplot noise1
write nf_sweep.raw
.endc
.end
