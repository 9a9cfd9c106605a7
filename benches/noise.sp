Amrova noise figure at 5.9 GHz, source and load noiseless
.include ../spice/amrova.sp
.options sparse

VCC vcc 0 {vdd}
Vsrc vin 0 dc 0 ac 1
Rsrc vin rfin 50 noisy=0
Xdut rfin rfout vcc 0 amrova
Rload rfout 0 50 noisy=0

.control
noise v(rfout) Vsrc lin 3 5.89G 5.91G
setplot noise1
write noise.raw
.endc
.end
