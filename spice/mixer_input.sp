* the mixer's input outside the drawn core: the balun and its two matching MIMs
.include balun.sp

.subckt mixer_input rfin s_p s_n tap vss
XCM rfin p cap_cmim w={mixer_cm_side} l={mixer_cm_side} m=1
Xbalun p s_p s_n tap vss balun
XCS s_p s_n cap_cmim w={mixer_cs_side} l={mixer_cs_side} m=1
.ends mixer_input
