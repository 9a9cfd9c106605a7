* RF bond pad as the chip's pad ring has it; the supply clamp that the diodes discharge
* into is the chip's, not the IP's
.subckt rf_pad pad vcc vss
* 80 um TopMetal2 plate and its edges over the substrate (the kit's bondpad model is empty)
Cpad pad sub {pad_c}
* the substrate under the plate, with the coils' sheet conductance: the pad is not shielded,
* since a ground shield would tie the plate stiffly to vss and, with the package's ground
* inductance, close a loop through the input pad that drives K below 1
Rsub sub vss {pad_rsub}

* ESD
Xup vcc pad vss diodevdd_2kv
Xdown vcc pad vss diodevss_2kv

* DC level at vss, about 10 kohm
Xdc pad vss vss rhigh w={pad_rdc_w} l={pad_rdc_l} m=1 b=0
.ends rf_pad
