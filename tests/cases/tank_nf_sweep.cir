series tank before a shunt resistor: nf = 1 + |rs + jx|^2 / (rs rp) at 290 k
.temp 16.85
.options sparse
v1 src 0 dc 0 ac 1
rs src a 50 noisy=0
l1 a b 2n
c1 b n 0.351808p
rp n 0 200
rl n 0 50 noisy=0
.control
set num_threads=1
set filetype=ascii
noise v(n) v1 lin 111 1e9 12e9
setplot noise1
write nf_sweep.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
