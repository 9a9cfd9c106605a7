pad power sweep at -30, -20, -10 dbm available
.include pad.lib
vsrc vin 0 dc 0 sin(0 0.02 5.9e9 0.3n 0 0)
rs vin p1 50
xpad p1 vout pad
rl vout 0 50
.control
set num_threads=1
set filetype=ascii
let k = 0
* emf amplitude sqrt(8 * 50 ohm * p)
foreach a 0.02 0.06324555320336759 0.2
  alter @vsrc[sin] = [ 0 $a 5.9e9 0.3n 0 0 ]
  tran 1p 4n 0 1p
  write p1db_{$&k}.raw v(vin) v(vout)
  let k = k + 1
end
.endc
.end
