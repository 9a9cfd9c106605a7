Amrova transient: a 5.9 GHz tone through 50 ohm into a 50 ohm load
.include ../spice/amrova.sp

.param pin_dbm=-40
.param f0=5.9e9
.param pin_source={pin_dbm}
.param pin_w={1e-3*pwr(10, pin_source/10)}
.param vpeak={sqrt(8*50*pin_w)}

VCC vcc 0 {vdd}
Vsrc vin 0 dc 0 sin(0 {vpeak} {f0} 1n)
Rsrc vin rfin 50 noisy=0
Xdut rfin vout vcc 0 amrova
Rload vout 0 50 noisy=0

.control
save v(vin) v(vout) v(vcc) vcc#branch l.xdut.lstrap#branch
+ v(xdut.e1) v(xdut.gl) v(xdut.xcore.xstage_c1) v(xdut.c2)
+ v(xdut.xcore.xbias_cb) v(xdut.xcore.xbias_eb) v(xdut.xcore.xmirror_qc)
+ v(xdut.xcore.xmirror_hc) v(xdut.xcore.xmirror_he)
tran 0.5p 8n 0 2p
let ic1 = l.xdut.lstrap#branch
let vce_q1 = v(xdut.xcore.xstage_c1) - v(xdut.e1)
let vce_q2 = v(xdut.c2) - v(xdut.xcore.xstage_c1)
let vce_xn = v(xdut.xcore.xbias_cb) - v(xdut.xcore.xbias_eb)
let vce_qref = v(xdut.xcore.xmirror_qc) - v(xdut.gl)
let vce_helper = v(xdut.xcore.xmirror_hc) - v(xdut.xcore.xmirror_he)
write tran.raw v(vin) v(vout) v(vcc) i(vcc) ic1 vce_q1 vce_q2 vce_xn vce_qref vce_helper
.endc
.end
