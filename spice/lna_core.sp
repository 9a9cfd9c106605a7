* the drawn core: stage, bias and mirror
.subckt lna_core rfin lb1 b1 e1 c2 vl rfout vcc vss
Xstage rfin lb1 b1 e1 c2 vl rfout vcas vcc vss lna_stage
Xbias iref vcas vl vcc vss ptat_bias
Xmirror iref b1 vcc vss bias_mirror
.ends lna_core
