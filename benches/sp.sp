Amrova S-parameters, 50 ohm ports
.include ../spice/amrova.sp

VCC vcc 0 {vdd}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
Xdut p1 p2 vcc 0 amrova

.control
sp dec 40 0.1G 21.2G
write sp_wide.raw
sp lin 16 5.85G 5.925G
write sp_band.raw
.endc
.end
