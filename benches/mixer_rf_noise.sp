Amrova mixer input stage noise at 5.9 GHz: source, balun and common-base branches, quads held switched
.include ../spice/mixer_input.sp
.options sparse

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

* the quad collectors held at their DC level and read through noiseless probes: rf is the I
* cell's differential CB current, rf_iq the I and Q cells' together, as one channel would see
* a single input stage
Vbbip bbip 0 dc {vdd - 0.45}
Vbbin bbin 0 dc {vdd - 0.45}
Vbbqp bbqp 0 dc {vdd - 0.45}
Vbbqn bbqn 0 dc {vdd - 0.45}
Hip rf rfm Vbbip 1k
Hin rfm 0 Vbbin -1k
Eiq rf_iq iqm rf 0 1
Hiqq iqm iqn Vbbqp 1k
Hiqn iqn 0 Vbbqn -1k

.control
set num_threads=1
foreach out rf rf_iq
  noise v({$out}) Vsrc lin 1 5.9G 5.9G 1

  * the loads, quads and LO terminations belong to the later parts of the budget
  let excluded = 0
  foreach cell xi xq
    foreach part xrlp xrln xrtp xrtn
      let excluded = excluded + onoise_n.{$cell}.{$part}.nr1^2
    end
    foreach part xclp xcln xclop xclon
      let excluded = excluded + onoise_r.{$cell}.{$part}.r1^2
    end
    foreach part xqsw1 xqsw2 xqsw3 xqsw4
      let excluded = excluded + onoise_q.{$cell}.{$part}.qnpn13g2^2 + onoise_r.{$cell}.{$part}.rsub^2 + onoise_r.{$cell}.{$part}.rt^2
    end
  end

  * referred to a 290 K source at every temperature
  let source = 4 * 1.380649e-23 * 290 * 50 * (onoise_spectrum / inoise_spectrum)^2
  let nf_{$out}_db = 10 * log10(1 + (onoise_spectrum^2 - excluded) / source)
  print nf_{$out}_db
end

* balun and matching MIMs alone
let balun = 0
foreach part xbalun.rpri xbalun.rsecp xbalun.rsecn xbalun.rsubpri xbalun.rsubsecp xbalun.rsubsecn xcm.r1 xcs.r1
  let balun = balun + onoise_r.xin.{$part}^2
end
let nf_balun_db = 10 * log10(1 + balun / source)
print nf_balun_db
.endc
.end
