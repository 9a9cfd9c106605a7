synthetic two-port with the model's topology and known values
.include model_twoport_params.sp
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
* input loop: r_in 42 ohm, l_in = lb_l + le_l + l_strap + l_return, c_in 0.35 pF
rin p1 a 42
lin a b {lb_l + le_l + l_strap + l_return}
cin b 0 0.35p
* g1 0.15 S out of the collector node
gm c 0 b 0 0.15
* tank: r_out 90 ohm, c_out 0.2 pF, the Lc coil; c_o 1.5 pF to the output
rout c 0 90
cout c 0 0.2p
lc c d {lc_l}
rlc d 0 {lc_rs}
co c p2 1.5p
.control
set num_threads=1
set filetype=ascii
sp lin 33 5.5e9 6.3e9 0
write model_twoport.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
