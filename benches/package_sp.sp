Amrova S-parameters in its package, 50 ohm ports
.include ../spice/amrova.sp

.param l_ground=100p
.param l_supply=1n

* package: vss to the board's ground, vcc from the supply
Lground vss 0 {l_ground}
VCC supply 0 {vdd}
Lsupply supply vcc {l_supply}

V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
Xdut p1 p2 vcc vss amrova

.control
sp dec 40 0.1G 21.2G
write sp_wide.raw S_1_1 S_1_2 S_2_1 S_2_2
sp lin 16 5.85G 5.925G
write sp_band.raw S_1_1 S_1_2 S_2_1 S_2_2
.endc
.end
