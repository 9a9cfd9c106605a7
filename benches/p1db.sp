Amrova input 1-dB compression: transient power sweep of a 5.9 GHz tone
.include ../spice/amrova.sp

.param pin_dbm=-40
.param f0=5.9e9
.param pin_source={pin_dbm}
.param pin_w={1e-3*pwr(10, pin_source/10)}
.param vpeak={sqrt(8*50*pin_w)}

VCC vcc 0 {vdd}
Vsrc vin 0 dc 0 sin(0 {vpeak} {f0} 1n)
Rsrc vin rfin 50 noisy=0
Xdut rfin vout vcc 0 amrova
Rload vout 0 50 noisy=0

.control
save v(vin) v(vout)
foreach power -40 -34 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10
  alterparam pin_dbm = $power
  reset
  tran 0.5p 8n 0 2p
  write p1db_{$power}.raw v(vin) v(vout)
end
.endc
.end
