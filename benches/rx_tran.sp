Amrova receiver transient: the LNA and the mixer, RF at f_LO + 2 MHz, quadrature LO, a quarter IF period after settling
.include ../spice/amrova_rx.sp

.param pin_dbm=-60
.param lo_dbm=0
.param f_lo=5.9e9
.param f_if=2e6
.param p_rf={pin_dbm}
.param p_lo={lo_dbm}
.param v_rf={sqrt(8*50*1e-3*pwr(10, p_rf/10))}
* available power of each LO pair from its 100 ohm differential source, split between the sides
.param v_lo={sqrt(8*100*1e-3*pwr(10, p_lo/10))/2}
.param t_settle=80n
.param t_window={0.25/f_if}
.param t_step={1/f_lo/20}

VCC vcc 0 {vdd}
Vrf src 0 dc 0 sin(0 {v_rf} {f_lo + f_if} 0)
Rsrc src rfin 50 noisy=0

* LO: Q lags I by a quarter period
Vlip lip 0 dc 0 sin(0 {v_lo} {f_lo} 0 0 90)
Vlin lin 0 dc 0 sin(0 {v_lo} {f_lo} 0 0 270)
Vlqp lqp 0 dc 0 sin(0 {v_lo} {f_lo} 0 0 0)
Vlqn lqn 0 dc 0 sin(0 {v_lo} {f_lo} 0 0 180)
Rlip lip loip 50
Rlin lin loin 50
Rlqp lqp loqp 50
Rlqn lqn loqn 50
Xdut rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc 0 amrova_rx

* baseband load: 10 kohm differential, 1 pF from each output
Ri bbip bbin 10k
Rq bbqp bbqn 10k
Cip bbip 0 1p
Cin bbin 0 1p
Cqp bbqp 0 1p
Cqn bbqn 0 1p

* only the window is written
.tran {t_step} {t_settle + t_window} {t_settle} {t_step}
.save v(src) v(bbip) v(bbin) v(bbqp) v(bbqn)

* the LNA's HBTs, probed as its own bench does
.save v(xdut.e1) v(xdut.c2) v(xdut.gl) v(xdut.xcore.xstage_c1) v(xdut.xcore.xbias_cb) v(xdut.xcore.xbias_eb)
.save v(xdut.xcore.xmirror_qc) v(xdut.xcore.xmirror_hc) v(xdut.xcore.xmirror_he)

.control
set num_threads=1
run
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
let lna_vce_q1 = v(xdut.xcore.xstage_c1) - v(xdut.e1)
let lna_vce_q2 = v(xdut.c2) - v(xdut.xcore.xstage_c1)
let lna_vce_xn = v(xdut.xcore.xbias_cb) - v(xdut.xcore.xbias_eb)
let lna_vce_qref = v(xdut.xcore.xmirror_qc) - v(xdut.gl)
let lna_vce_helper = v(xdut.xcore.xmirror_hc) - v(xdut.xcore.xmirror_he)
write rx_tran.raw v(src) bbi bbq lna_vce_q1 lna_vce_q2 lna_vce_xn lna_vce_qref lna_vce_helper
.endc
.end
