coil input admittance with the far end grounded
.include ../../spice/coil.sp
.include ../../spice/amrova_params.sp
.param which_l=1n which_rs=1 which_cs=1f which_cox=1f which_rsub=1k
Vdrive a 0 dc 0 ac 1
Xcoil a 0 0 coil l={which_l} rs={which_rs} cs={which_cs} cox={which_cox} rsub={which_rsub}
.control
set num_threads=1
set filetype=ascii
ac lin 3 5.8G 6.0G
let y11 = -i(vdrive)
write coil_y11.raw y11
.endc
.end
