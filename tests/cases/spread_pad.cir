pad s21 and a diode's voltage at -40, 27 and 125 c
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 m 5
r3 m 0 30 tc1=3e-3
r2 m p2 120
ib 0 a dc 100u
d1 a 0 dmod
.model dmod d is=1e-15
.control
set num_threads=1
set filetype=ascii
foreach t -40 27 125
  option temp=$t
  op
  let vbe_q1 = v(a)
  write spread_op_{$t}.raw vbe_q1
  sp lin 16 5.85e9 5.925e9 0
  write spread_sp_{$t}.raw frequency S_2_1
end
.endc
.end
