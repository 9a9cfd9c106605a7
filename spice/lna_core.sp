* the drawn core: stage, bias and mirror
.subckt lna_core rfin lb1 b1 e1 c2 vl rfout vcc gnd
Xstage rfin lb1 b1 e1 c2 vl rfout vcas vcc gnd lna_stage
Xbias iref vcas vl vcc gnd ptat_bias
Xmirror iref b1 vcc gnd bias_mirror
.ends lna_core
