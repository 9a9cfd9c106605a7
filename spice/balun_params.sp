* written by scripts/gen_balun.py; edit that script, not this file
* windings: 3 turns of TopMetal2, 8 um wide, 2 um apart, interleaved; Q = 10 at 5.9 GHz
* primary 132.0 um outside, secondary 159.7 um outside
* k = 0.7 from the primary to the whole secondary, 0.8 between the secondary's halves
* into the CB pairs (139.8 -1.72j ohm): loss 1.244 dB against the 1.237 dB bound, S11 -34.3 dB at 5.9 GHz, worst -31.7 dB over 5.85 to 5.925 GHz
.param balun_l1=1.581004e-09 balun_rs1=4.596502e+00 balun_cs1=2.489239e-15 balun_cox1=1.907163e-14 balun_rsub1=2.003604e+03
.param balun_l2h=6.111111e-10 balun_rs2h=2.538727e+00 balun_cs2h=4.978478e-15 balun_cox2=2.416038e-14 balun_rsub2=1.581598e+03
.param balun_k=0.664078 balun_khalves=0.800000 balun_cpw=1.132378e-13
* matching MIMs: C_m 581.7 fF in series at rfin, C_s 245.9 fF across the secondary
.param mixer_cm_side=1.9639e-05 mixer_cs_side=1.2752e-05
