Amrova mixer transient: RF at f_LO + 2 MHz, quadrature LO, one IF period after settling
.include ../spice/amrova_mixer.sp

.param pin_dbm=-40
.param lo_dbm=0
.param f_lo=5.9e9
.param f_if=2e6
.param p_rf={pin_dbm}
.param p_lo={lo_dbm}
.param v_rf={sqrt(8*50*1e-3*pwr(10, p_rf/10))}
* available power of each LO pair from its 100 ohm differential source, split between the sides
.param v_lo={sqrt(8*100*1e-3*pwr(10, p_lo/10))/2}
.param t_settle=100n
.param t_step={1/f_lo/25}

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
Xdut rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc 0 amrova_mixer

* baseband load: 10 kohm differential, 1 pF from each output
Ri bbip bbin 10k
Rq bbqp bbqn 10k
Cip bbip 0 1p
Cin bbin 0 1p
Cqp bbqp 0 1p
Cqn bbqn 0 1p

.tran {t_step} {t_settle + 1/f_if} 0 {t_step}
.save v(src) v(rfin) v(bbip) v(bbin) v(bbqp) v(bbqn) v(vcc) vcc#branch
* every HBT's collector and emitter: the CB branches, the quads and the bias
.save v(xdut.xcore.xi.cascode_p) v(xdut.xcore.xi.cascode_n) v(xdut.xcore.xi.emitter_p) v(xdut.xcore.xi.emitter_n) v(xdut.xcore.xq.cascode_p) v(xdut.xcore.xq.cascode_n) v(xdut.xcore.xq.emitter_p) v(xdut.xcore.xq.emitter_n)
.save v(xdut.xcore.xbias.bl) v(xdut.xcore.xbias.cb) v(xdut.xcore.xbias.eb) v(xdut.xcore.xbias.ld) v(xdut.xcore.xbias.lm) v(xdut.xcore.xbias.rr) v(xdut.xcore.v_cb)

.control
set num_threads=1
run
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
let i_vcc = -vcc#branch
let vce_xi_cbp = v(xdut.xcore.xi.cascode_p) - v(xdut.xcore.xi.emitter_p)
let vce_xi_cbn = v(xdut.xcore.xi.cascode_n) - v(xdut.xcore.xi.emitter_n)
let vce_xi_q1 = v(bbip) - v(xdut.xcore.xi.cascode_p)
let vce_xi_q2 = v(bbin) - v(xdut.xcore.xi.cascode_p)
let vce_xi_q3 = v(bbin) - v(xdut.xcore.xi.cascode_n)
let vce_xi_q4 = v(bbip) - v(xdut.xcore.xi.cascode_n)
let vce_xq_cbp = v(xdut.xcore.xq.cascode_p) - v(xdut.xcore.xq.emitter_p)
let vce_xq_cbn = v(xdut.xcore.xq.cascode_n) - v(xdut.xcore.xq.emitter_n)
let vce_xq_q1 = v(bbqp) - v(xdut.xcore.xq.cascode_p)
let vce_xq_q2 = v(bbqn) - v(xdut.xcore.xq.cascode_p)
let vce_xq_q3 = v(bbqn) - v(xdut.xcore.xq.cascode_n)
let vce_xq_q4 = v(bbqp) - v(xdut.xcore.xq.cascode_n)
let vce_bias_qa = v(xdut.xcore.xbias.bl)
let vce_bias_qb = v(xdut.xcore.xbias.cb) - v(xdut.xcore.xbias.eb)
let vce_bias_ql1 = v(xdut.xcore.xbias.ld) - v(xdut.xcore.xbias.lm)
let vce_bias_ql2 = v(xdut.xcore.xbias.lm)
let vce_bias_qr = v(xdut.xcore.v_cb) - v(xdut.xcore.xbias.rr)
write mixer_tran.raw v(src) v(rfin) bbi bbq i_vcc v(vcc)
+ vce_xi_cbp vce_xi_cbn vce_xi_q1 vce_xi_q2 vce_xi_q3 vce_xi_q4 vce_xq_cbp vce_xq_cbn vce_xq_q1 vce_xq_q2 vce_xq_q3 vce_xq_q4 vce_bias_qa vce_bias_qb vce_bias_ql1 vce_bias_ql2 vce_bias_qr
.endc
.end
