* lumped spiral coil: series L and R, interwire C, oxide C and substrate R at each end
* rs is the 27 C value; TopMetal2 moves it by 3800 ppm/K
.subckt coil a b vss l=1n rs=1 cs=1f cox=10f rsub=1k
Lcoil a mid {l}
Rcoil mid b {rs} tc1=3.8e-3 noisy=1
Cwire a b {cs}
Coxa a suba {cox}
Rsuba suba vss {rsub}
Coxb b subb {cox}
Rsubb subb vss {rsub}
.ends coil
