* the IP: the core, its three coils, the emitter and ground wiring, and the RF pads
.include coil.sp
.include amrova_params.sp
.include lna_core.sp
.include rf_pad.sp

.subckt amrova rfin rfout vcc vss
Xcore rfin lb1 b1 e1 c2 vl rfout vcc gl lna_core

* coils outside the core, each against its pins
Xlb lb1 b1 gl coil l={lb_l} rs={lb_rs} cs={lb_cs} cox={lb_cox} rsub={lb_rsub}
Xlc vl c2 gl coil l={lc_l} rs={lc_rs} cs={lc_cs} cox={lc_cox} rsub={lc_rsub}
Xle e1c gl gl coil l={le_l} rs={le_rs} cs={le_cs} cox={le_cox} rsub={le_rsub}

* emitter strap in series with e1; the return carries every current between the local
* ground of core and coils and the vss pin, so it is not lumped into the emitter
Lstrap e1 e1c {l_strap}
Lreturn gl vss {l_return}

* pads, outside the drawn core
Xpad_in rfin vcc vss rf_pad
Xpad_out rfout vcc vss rf_pad
.ends amrova
