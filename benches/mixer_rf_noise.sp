Amrova mixer input stage noise at 5.9 GHz: source, balun, common-base pairs and their bias, quads replaced by probes
.include ../spice/mixer_input.sp
.options sparse

VCC vcc 0 {vdd}
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 noisy=0
Xin rfin e_p e_n tap 0 mixer_input
Xcb e_p e_n x_p x_n v_cb 0 mixer_cb
Xbias tap v_cb lo_cm vcc 0 mixer_bias

* x_p and x_n held near the quads' emitter level by noiseless sources; rf is the
* differential current that the quads would steer
Bx xs 0 v = v(lo_cm) - 0.8
Vxp x_p xs 0
Vxn x_n xs 0
Hp rf rfm Vxp 1k
Hn rfm 0 Vxn -1k

.control
set num_threads=1
noise v(rf) Vsrc lin 1 5.9G 5.9G 1

* referred to a 290 K source at every temperature
let source = 4 * 1.380649e-23 * 290 * 50 * (onoise_spectrum / inoise_spectrum)^2
let nf_rf_db = 10 * log10(1 + onoise_spectrum^2 / source)

* balun and matching MIMs alone
let balun = 0
foreach part xbalun.rpri xbalun.rsecp xbalun.rsecn xbalun.rsubpri xbalun.rsubsecp xbalun.rsubsecn xcm.r1 xcs.r1
  let balun = balun + onoise_r.xin.{$part}^2
end
let nf_balun_db = 10 * log10(1 + balun / source)
print nf_rf_db nf_balun_db
.endc
.end
