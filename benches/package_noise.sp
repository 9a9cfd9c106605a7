Amrova noise figure at 5.9 GHz in its package, source and load noiseless
.include ../spice/amrova.sp
.options sparse

.param l_ground=100p
.param l_supply=1n

* package: vss to the board's ground, vcc from the supply
Lground vss 0 {l_ground}
VCC supply 0 {vdd}
Lsupply supply vcc {l_supply}

Vsrc vin 0 dc 0 ac 1
Rsrc vin rfin 50 noisy=0
Xdut rfin rfout vcc vss amrova
Rload rfout 0 50 noisy=0

.control
noise v(rfout) Vsrc lin 3 5.89G 5.91G
setplot noise1
write noise.raw inoise_spectrum
.endc
.end
