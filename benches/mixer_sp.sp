Amrova mixer: input match at rfin, LO sources at their DC level
.include ../spice/amrova_mixer.sp

VCC vcc 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0

* the LO sources with their EMF at zero: 50 ohm a side
Rlip loip 0 50
Rlin loin 0 50
Rlqp loqp 0 50
Rlqn loqn 0 50
Xdut rfin loip loin loqp loqn bbip bbin bbqp bbqn vcc 0 amrova_mixer

* bias levels for the operating point
* without them Newton from the kit's junction guesses needs gmin stepping at 27 C and prints
* the self-heating limiter's NaN. at 125 C even a lone npn13G2 needs gmin stepping, nodesets or not
.nodeset v(xdut.xcore.xbias.pg)={vdd-1.02} v(xdut.xcore.xbias.nd)=0.79 v(xdut.xcore.xbias.st)=0.02
.nodeset v(xdut.xcore.xbias.bl)=0.74 v(xdut.xcore.xbias.cb)={vdd-1.42} v(xdut.xcore.xbias.ra)=1.16
.nodeset v(xdut.xcore.v_cb)=1.0 v(xdut.xcore.lo_cm)={0.387*vdd+0.86}

* baseband load: 10 kohm differential, 1 pF from each output
Ri bbip bbin 10k noisy=0
Rq bbqp bbqn 10k noisy=0
Cip bbip 0 1p
Cin bbin 0 1p
Cqp bbqp 0 1p
Cqn bbqn 0 1p

.control
set num_threads=1
ac lin 16 5.85G 5.925G
let zin = v(rfin) / ((v(src) - v(rfin)) / 50)
let s11 = db((zin - 50) / (zin + 50))
meas ac s11_max_db max s11
print s11_max_db
.endc
.end
