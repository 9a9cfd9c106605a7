* RF bond pad as the chip's pad ring has it; the supply clamp that the diodes discharge
* into is the chip's, not the IP's
.subckt rf_pad pad vcc vss
* 80 um TopMetal2 plate and its edges over the substrate (the kit's bondpad model is empty)
Cpad pad vss {pad_c}

* ESD
Xup vcc pad vss diodevdd_2kv
Xdown vcc pad vss diodevss_2kv

* DC level at vss, about 10 kohm
Xdc pad vss vss rhigh w={pad_rdc_w} l={pad_rdc_l} m=1 b=0
.ends rf_pad
