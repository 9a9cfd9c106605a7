Amrova mixer: baseband -1 dB bandwidth, a current into the quads' collectors, LO frozen
.include ../spice/amrova_mixer.sp

VCC vcc 0 {vdd}
Rsrc rfin 0 50

* LO sources with their EMF at zero: each quad frozen with both sides equally on, which
* leaves the collectors' load as it is while the LO runs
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
Ri bbip bbin 10k
Rq bbqp bbqn 10k
Cip bbip 0 1p
Cin bbin 0 1p
Cqp bbqp 0 1p
Cqn bbqn 0 1p

* the quads' collector current, injected by the bench alone
Iinj bbin bbip dc 0 ac 1m

.control
set num_threads=1
ac dec 100 10k 200Meg
let z = db(v(bbip) - v(bbin))
let drop = z - z[0]
meas ac bw_1db_hz when drop=-1
let bw_1db_mhz = bw_1db_hz / 1e6
print bw_1db_mhz
.endc
.end
