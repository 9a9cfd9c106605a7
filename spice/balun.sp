* lumped balun: primary from p to vss, centre-tapped secondary s_p tap s_n; each winding is
* the coil model written out here so that K can reach its inductors, and rs is the 27 C value
.include balun_params.sp

.subckt balun p s_p s_n tap vss
* primary; its far end is vss, so only the oxide capacitance at p counts
Lpri p pmid {balun_l1}
Rpri pmid vss {balun_rs1} tc1=3.8e-3 noisy=1
Cwirepri p vss {balun_cs1}
Coxpri p subpri {balun_cox1}
Rsubpri subpri vss {balun_rsub1}

* secondary halves
Lsecp s_p secp {balun_l2h}
Rsecp secp tap {balun_rs2h} tc1=3.8e-3 noisy=1
Lsecn tap secn {balun_l2h}
Rsecn secn s_n {balun_rs2h} tc1=3.8e-3 noisy=1
Cwiresecp s_p tap {balun_cs2h}
Cwiresecn tap s_n {balun_cs2h}
Coxsecp s_p subsecp {balun_cox2}
Rsubsecp subsecp vss {balun_rsub2}
Coxsecn s_n subsecn {balun_cox2}
Rsubsecn subsecn vss {balun_rsub2}

* coupling: s_p is the dotted end
Kpp Lpri Lsecp {balun_k}
Kpn Lpri Lsecn {balun_k}
Khalves Lsecp Lsecn {balun_khalves}

* interwinding capacitance, half between each pair of facing ends
Cwindp p s_p {balun_cpw / 2}
Cwindn vss s_n {balun_cpw / 2}
.ends balun
