pad s-parameters, b at port 1
.include pad.lib
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
xpad p2 p1 pad
.control
set num_threads=1
set filetype=ascii
sp lin 200 0.1e9 20e9 0
write sp_wide.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
sp lin 16 5.85e9 5.925e9 0
write sp_band.raw frequency S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
