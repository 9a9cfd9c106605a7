Amrova mixer input stage: the I/Q split of the common-base currents at 5.9 GHz, quads held switched
.include ../spice/mixer_input.sp

VCC vcc 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Xin rfin e_p e_n tap 0 mixer_input
Xi e_p e_n loip loin bbip bbin v_cb lo_cm vcc 0 gilbert
Xq e_p e_n loqp loqn bbqp bbqn v_cb lo_cm vcc 0 gilbert

* stand-in for mixer_bias: R_tail at the tap, a CB replica fed with a PTAT 0.15 mA for v_cb,
* and lo_cm at the collectors' level less 0.1 V at 2.25 V to 0.4 V at 2.75 V
XRtail tap 0 0 rppd w=10u l=2.12u m=1 b=0
Bref vcc ref i = 0.15m * (temper + 273.15) / 300.15
XQref ref ref ref_e 0 npn13G2 Nx=1
XRref_e ref_e ref_t 0 rppd w=2u l=2.38u m=1 b=0
XRref_t ref_t 0 0 rppd w=1u l=3.567u m=1 b=0
Rfilter ref ref_f 1k noisy=0
Cfilter ref_f 0 1n
Ecb v_cb 0 ref_f 0 1
* the replica's self-heating stalls the operating point at zero current when hot without it
.nodeset v(ref)=1 v(ref_f)=1 v(v_cb)=1
Blo lo_cm 0 v = {vdd} - 0.45 * (temper + 273.15) / 300.15 - 0.1 - 0.6 * ({vdd} - 2.25)

* LO ports at their source resistance; each quad held fully switched by 0.447 V across its
* bases, the LO's peak at 0 dBm, so that the quad only cascodes the CB currents
Rloip loip 0 50 noisy=0
Rloin loin 0 50 noisy=0
Rloqp loqp 0 50 noisy=0
Rloqn loqn 0 50 noisy=0
Iswi xi.lo_base_n xi.lo_base_p dc 4.47m
Iswq xq.lo_base_n xq.lo_base_p dc 4.47m

* the quad collectors held at their DC level; the CB currents are read in the probes
Vbbip bbip 0 dc {vdd - 0.45}
Vbbin bbin 0 dc {vdd - 0.45}
Vbbqp bbqp 0 dc {vdd - 0.45}
Vbbqn bbqn 0 dc {vdd - 0.45}

.control
set num_threads=1
ac lin 1 5.9G 5.9G
let cb_i = i(Vbbip) - i(Vbbin)
let cb_q = i(Vbbqp) - i(Vbbqn)
let split_db = abs(db(cb_i / cb_q))
let split_deg = abs(180 / pi * cph(cb_i / cb_q))
print split_db split_deg
.endc
.end
