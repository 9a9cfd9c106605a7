* unequal resistive tee: s11 != s22
.subckt pad a b
r1 a m 5
r3 m 0 30
r2 m b 120
.ends
