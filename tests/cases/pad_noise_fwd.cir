pad noise at 290 k, a at the source
.include pad.lib
.temp 16.85
.options sparse
v1 src 0 dc 0 ac 1
rs src p1 50 noisy=0
xpad p1 p2 pad
rl p2 0 50 noisy=0
.control
set num_threads=1
set filetype=ascii
noise v(p2) v1 lin 5 5.8e9 6.0e9
setplot noise1
write noise.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
