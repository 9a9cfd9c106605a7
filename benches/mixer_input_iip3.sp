Amrova mixer input stage: two tones at 5.902 and 5.903 GHz, IIP3 of the common-base currents at rfin
.include ../spice/mixer_input.sp

.param pin_dbm=-20
.param f1=5.902e9
.param f2=5.903e9
.param v_tone={sqrt(8*50*1e-3*pwr(10, pin_dbm/10))}
* one period of the tones' 1 MHz spacing after the balun and bias have settled
.param t_settle=20n
.param t_window=1u
.param t_step=5p
.csparam pin_dbm={pin_dbm}
.csparam f1={f1}
.csparam f2={f2}

VCC vcc 0 {vdd}
Vrf src 0 dc 0 sin(0 {v_tone} {f1})
Vrf2 src2 src dc 0 sin(0 {v_tone} {f2})
Rsrc src2 rfin 50 noisy=0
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

.options reltol=1e-5
.tran {t_step} {t_settle + t_window} {t_settle} {t_step}
.save vbbip#branch vbbin#branch

.control
set num_threads=1
run
linearize
let cb_i = i(vbbip) - i(vbbin)

* each tone and product from a DFT over the coherent window
let a = vector(4)
let f = vector(4)
let f[0] = f1
let f[1] = f2
let f[2] = 2 * f1 - f2
let f[3] = 2 * f2 - f1
let k = 0
repeat 4
  let phase = 2 * pi * f[k] * time
  let a[k] = 2 * sqrt(mean(cb_i * cos(phase))^2 + mean(cb_i * sin(phase))^2)
  let k = k + 1
end
let fundamental = db(a[0] + a[1]) - db(2)
let product = db(max(a[2], a[3]))
let im3_dbc = product - fundamental
let iip3_dbm = pin_dbm + (fundamental - product) / 2
print im3_dbc iip3_dbm
.endc
.end
