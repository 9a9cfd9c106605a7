Amrova mixer two-tone transient: tones at f_LO + 2 and + 3 MHz, IIP3 at the mixer's rfin from I and Q
.include ../spice/amrova_mixer.sp

* each tone's available power; the products sit about 46 dB under the tones here
.param pin_dbm=-20
.param lo_dbm=0
.param f_lo=5.9e9
.param f1={f_lo + 2e6}
.param f2={f_lo + 3e6}
.param v_tone={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
.param v_lo={sqrt(8*100*1e-3*pwr(10, lo_dbm/10))/2}
* one period of the tones' 1 MHz spacing, coherent with every product and with the LO
.param t_settle=100n
.param t_window=1u
.param t_step={1/f_lo/20}
.csparam pin_dbm={pin_dbm}
.csparam f_if1=2e6
.csparam f_if2=3e6

VCC vcc 0 {vdd}
Vrf1 src1 0 dc 0 sin(0 {v_tone} {f1})
Vrf2 src src1 dc 0 sin(0 {v_tone} {f2})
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

.tran {t_step} {t_settle + t_window} {t_settle} {t_step}
.save v(bbip) v(bbin) v(bbqp) v(bbqn)

.control
set num_threads=1
run
linearize
let bbi = v(bbip) - v(bbin)
let bbq = v(bbqp) - v(bbqn)
let t = time - time[0]

* each tone and product of I and Q from a DFT over the coherent window
let f = vector(4)
let f[0] = f_if1
let f[1] = f_if2
let f[2] = 2 * f_if1 - f_if2
let f[3] = 2 * f_if2 - f_if1
let ai = vector(4)
let aq = vector(4)
let k = 0
repeat 4
  let phase = 2 * pi * f[k] * t
  let ai[k] = 2 * sqrt(mean(bbi * cos(phase))^2 + mean(bbi * sin(phase))^2)
  let aq[k] = 2 * sqrt(mean(bbq * cos(phase))^2 + mean(bbq * sin(phase))^2)
  let k = k + 1
end
let fund_i = db(ai[0] + ai[1]) - db(2)
let fund_q = db(aq[0] + aq[1]) - db(2)
let im3_i = db(max(ai[2], ai[3]))
let im3_q = db(max(aq[2], aq[3]))
let iip3_i_dbm = pin_dbm + (fund_i - im3_i) / 2
let iip3_q_dbm = pin_dbm + (fund_q - im3_q) / 2
let iip3_dbm = iip3_i_dbm
if iip3_q_dbm < iip3_i_dbm
  let iip3_dbm = iip3_q_dbm
end
let im3_i_dbc = im3_i - fund_i
let im3_q_dbc = im3_q - fund_q
print im3_i_dbc im3_q_dbc iip3_i_dbm iip3_q_dbm iip3_dbm
.endc
.end
