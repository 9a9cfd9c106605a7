Amrova S21 at -40, 27 and 125 C at 2.5 V, one run
.include ../spice/amrova.sp

VCC vcc 0 {vdd}
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
V2 p2 0 dc 0 ac 1 portnum 2 z0 50
Xdut p1 p2 vcc 0 amrova

* Q1's base-emitter voltage goes with each file, so a temperature change that did not
* take shows up as three equal values
.control
foreach celsius -40 27 125
  set temp = $celsius
  op
  let vbe_q1 = v(xdut.b1) - v(xdut.e1)
  write spread_op_{$celsius}.raw vbe_q1
  sp lin 3 5.89G 5.91G
  write spread_sp_{$celsius}.raw
end
.endc
.end
