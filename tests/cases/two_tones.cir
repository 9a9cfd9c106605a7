two unequal tones, 10 and 11 MHz, across a divider
v1 a mid 0 sin(0 0.3 10e6)
v2 mid 0 0 sin(0 0.1 11e6 0 0 30)
r1 a b 1k
r2 b 0 1k
.control
set num_threads=1
set filetype=ascii
tran 1n 3u 0 1n
write two_tones.raw v(a) v(b)
.endc
.end
