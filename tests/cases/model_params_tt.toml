# coils and pads from a parameter file of the design (pads: the unshielded plate); the rest characterised from the extracted core's tt
# S-parameters (sp bench), r_in = r_x + g1 l_e / c_in with r_x 1.065 ohm, no shunt noise;
# g3 set for an IIP3 near the P1dB plus 9.6 dB
lb_l = 2.336e-9
le_l = 7.681891e-11
l_strap = 1.776571e-11
l_return = 1.255925e-11
lc_l = 3e-9
lc_rs = 3.958455
c_pad = 5.119659e-14
g_pad = 1e-4
c_plate = 3.704690e-14
r_sub = 1562.5
r_in = 45.484306
c_in = 2.95e-13
g1 = 0.1223
g3 = -0.75
r_out = 70.84
c_out = 1.373e-13
c_o = 1.974e-12
s_v = 3.38e-19
s_i = 0
