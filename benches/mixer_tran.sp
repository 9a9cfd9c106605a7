Amrova mixer transient: RF at f_LO + 2 MHz, quadrature LO, a quarter IF period after settling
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
Xdut rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc 0 amrova_mixer

* bias levels for the operating point
* without them Newton from the kit's junction guesses needs gmin stepping at 27 C and prints
* the self-heating limiter's NaN. at 125 C even a lone npn13G2 needs gmin stepping, nodesets or not
.nodeset v(xdut.xcore.xbias.pg)={vdd-1.02} v(xdut.xcore.xbias.nd)=0.79 v(xdut.xcore.xbias.st)=0.02
.nodeset v(xdut.xcore.xbias.bl)=0.74 v(xdut.xcore.xbias.cb)={vdd-1.42} v(xdut.xcore.xbias.ra)=1.16
.nodeset v(xdut.xcore.v_cb)=1.0 v(xdut.xcore.lo_cm)={0.387*vdd+0.86}

* baseband load: 10 kohm differential, 1 pF from each output
Ri bbip bbin 10k
Rq bbqp bbqn 10k
Cip bbip 0 1p
Cin bbin 0 1p
Cqp bbqp 0 1p
Cqn bbqn 0 1p

* only the window is written
.tran {t_step} {t_settle + t_window} {t_settle} {t_step}

* sources and outputs
.save v(src) v(rfin) v(bbip) v(bbin) v(bbqp) v(bbqn) v(vcc) vcc#branch

* HBT terminals of the CB pairs, the quads and the bias
.save v(xdut.xcore.x_p) v(xdut.xcore.x_n) v(xdut.xcore.v_cb) v(xdut.xcore.xcb.emitter_p) v(xdut.xcore.xcb.emitter_n)
.save v(xdut.xcore.xqi.lo_base_p) v(xdut.xcore.xqi.lo_base_n) v(xdut.xcore.xqq.lo_base_p) v(xdut.xcore.xqq.lo_base_n)
.save v(xdut.xcore.xbias.bl) v(xdut.xcore.xbias.cb) v(xdut.xcore.xbias.eb) v(xdut.xcore.xbias.ld) v(xdut.xcore.xbias.lm) v(xdut.xcore.xbias.rr)

* drains and saturation voltages of the bias's current sources. The saturation voltages are
* device probes, which hold on the schematic and not on an extracted bias.
.save v(xdut.xcore.xbias.ra) v(xdut.xcore.xbias.nd) v(xdut.xcore.lo_cm)
.save @n.xdut.xcore.xbias.xmpa.nsg13_hv_pmos[vdss] @n.xdut.xcore.xbias.xmpn.nsg13_hv_pmos[vdss]
.save @n.xdut.xcore.xbias.xmpr.nsg13_hv_pmos[vdss] @n.xdut.xcore.xbias.xmnl.nsg13_hv_nmos[vdss]

.control
set num_threads=1
run
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
let i_vcc = -vcc#branch
let lo_i = v(xdut.xcore.xqi.lo_base_p) - v(xdut.xcore.xqi.lo_base_n)
let lo_q = v(xdut.xcore.xqq.lo_base_p) - v(xdut.xcore.xqq.lo_base_n)

* CB pairs
let vce_cb_p = v(xdut.xcore.x_p) - v(xdut.xcore.xcb.emitter_p)
let vce_cb_n = v(xdut.xcore.x_n) - v(xdut.xcore.xcb.emitter_n)
let vbc_cb_p = v(xdut.xcore.v_cb) - v(xdut.xcore.x_p)
let vbc_cb_n = v(xdut.xcore.v_cb) - v(xdut.xcore.x_n)

* I quad
let vce_qi_1 = v(bbip) - v(xdut.xcore.x_p)
let vce_qi_2 = v(bbin) - v(xdut.xcore.x_p)
let vce_qi_3 = v(bbin) - v(xdut.xcore.x_n)
let vce_qi_4 = v(bbip) - v(xdut.xcore.x_n)
let vbc_qi_1 = v(xdut.xcore.xqi.lo_base_p) - v(bbip)
let vbc_qi_2 = v(xdut.xcore.xqi.lo_base_n) - v(bbin)
let vbc_qi_3 = v(xdut.xcore.xqi.lo_base_p) - v(bbin)
let vbc_qi_4 = v(xdut.xcore.xqi.lo_base_n) - v(bbip)

* Q quad
let vce_qq_1 = v(bbqp) - v(xdut.xcore.x_p)
let vce_qq_2 = v(bbqn) - v(xdut.xcore.x_p)
let vce_qq_3 = v(bbqn) - v(xdut.xcore.x_n)
let vce_qq_4 = v(bbqp) - v(xdut.xcore.x_n)
let vbc_qq_1 = v(xdut.xcore.xqq.lo_base_p) - v(bbqp)
let vbc_qq_2 = v(xdut.xcore.xqq.lo_base_n) - v(bbqn)
let vbc_qq_3 = v(xdut.xcore.xqq.lo_base_p) - v(bbqn)
let vbc_qq_4 = v(xdut.xcore.xqq.lo_base_n) - v(bbqp)

* bias HBTs, of which only QB is not a diode
let vce_bias_qa = v(xdut.xcore.xbias.bl)
let vce_bias_qb = v(xdut.xcore.xbias.cb) - v(xdut.xcore.xbias.eb)
let vce_bias_ql1 = v(xdut.xcore.xbias.ld) - v(xdut.xcore.xbias.lm)
let vce_bias_ql2 = v(xdut.xcore.xbias.lm)
let vce_bias_qr = v(xdut.xcore.v_cb) - v(xdut.xcore.xbias.rr)
let vbc_bias_qb = v(xdut.xcore.xbias.bl) - v(xdut.xcore.xbias.cb)

* the current sources, which mirror MPB and MND
let vds_mpa = v(vcc) - v(xdut.xcore.xbias.ra)
let vds_mpn = v(vcc) - v(xdut.xcore.xbias.nd)
let vds_mpr = v(vcc) - v(xdut.xcore.v_cb)
let vds_mnl = v(xdut.xcore.lo_cm)
let vdss_mpa = abs(@n.xdut.xcore.xbias.xmpa.nsg13_hv_pmos[vdss])
let vdss_mpn = abs(@n.xdut.xcore.xbias.xmpn.nsg13_hv_pmos[vdss])
let vdss_mpr = abs(@n.xdut.xcore.xbias.xmpr.nsg13_hv_pmos[vdss])
let vdss_mnl = abs(@n.xdut.xcore.xbias.xmnl.nsg13_hv_nmos[vdss])

write mixer_tran.raw v(src) v(rfin) bbi bbq i_vcc v(vcc) lo_i lo_q
+ vce_cb_p vce_cb_n vbc_cb_p vbc_cb_n
+ vce_qi_1 vce_qi_2 vce_qi_3 vce_qi_4 vbc_qi_1 vbc_qi_2 vbc_qi_3 vbc_qi_4
+ vce_qq_1 vce_qq_2 vce_qq_3 vce_qq_4 vbc_qq_1 vbc_qq_2 vbc_qq_3 vbc_qq_4
+ vce_bias_qa vce_bias_qb vce_bias_ql1 vce_bias_ql2 vce_bias_qr vbc_bias_qb
+ vds_mpa vds_mpn vds_mpr vds_mnl vdss_mpa vdss_mpn vdss_mpr vdss_mnl
.endc
.end
