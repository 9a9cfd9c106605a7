S-parameters of the compiled model with the synthetic two-port's values
.model lna amrova_lna lb_l=2.0e-9 le_l=60e-12 l_strap=20e-12 l_return=15e-12 lc_l=2.5e-9 lc_rs=5.0
+ c_pad=50f g_pad=1e-4 c_plate=37f r_sub=1562.5 r_in=42 c_in=0.35p g1=0.15 g3=-2 r_out=90 c_out=0.2p c_o=1.5p s_v=2e-19 s_i=5e-23
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
n1 p1 p2 0 lna
.control
set num_threads=1
set filetype=ascii
pre_osdi amrova_lna.osdi
sp lin 33 5.5e9 6.3e9 0
write model_sp.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
