noise of the compiled model, 50 ohm source and load, both noiseless
.model lna amrova_lna lb_l=2.0e-9 le_l=60e-12 l_strap=20e-12 l_return=15e-12 lc_l=2.5e-9 lc_rs=5.0
+ c_pad=50f g_pad=1e-4 c_plate=37f r_sub=1562.5 r_in=42 c_in=0.35p g1=0.15 g3=-2 r_out=90 c_out=0.2p c_o=1.5p s_v=2e-19 s_i=5e-23
vsrc vin 0 dc 0 ac 1
rsrc vin rfin 50 noisy=0
n1 rfin rfout 0 lna
rload rfout 0 50 noisy=0
.control
set num_threads=1
set filetype=ascii
pre_osdi amrova_lna.osdi
noise v(rfout) vsrc lin 3 5.89e9 5.91e9
setplot noise1
write model_noise_50.raw
alter rsrc = 100
noise v(rfout) vsrc lin 3 5.89e9 5.91e9
setplot noise3
write model_noise_100.raw
.endc
.end
