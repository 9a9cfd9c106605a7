Amrova mixer CG at -40, 27 and 125 C, one transient each, as mixer_tran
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

.save v(rfin) v(bbip) v(bbin) v(bbqp) v(bbqn)

.control
set num_threads=1
* mixer_tran's step, settling and window. Each temperature starts its operating point
* afresh, since one started from the last temperature's solution stopped in the HBTs'
* self-heating limiter.
foreach celsius -40 27 125
  reset
  set temp = $celsius
  tran 8.47458p 205n 80n 8.47458p
  let bbi = v(bbip) - v(bbin)
  let bbq = v(bbqp) - v(bbqn)
  write mixer_spread_{$celsius}.raw v(rfin) bbi bbq
end
.endc
.end
