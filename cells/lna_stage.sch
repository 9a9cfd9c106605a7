v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ports} -440 -660 0 0 0.3 0.3 {}
T {q1: four nx=5 in parallel, rb + re ~ 5 ohm at bias for noise, four draws for mismatch} -40 80 0 0 0.2 0.2 {}
T {q2: cascode, two nx=5, about 3 mA each} -40 -130 0 0 0.2 0.2 {}
T {q1 end dummies: nx=5 at each end of q1's row, held off with every pin on vss; no current, no bias change} -300 210 0 0 0.2 0.2 {}
T {cin: 3.75 pF dc block, -7 ohm at 5.9 GHz} 560 60 0 0 0.2 0.2 {}
T {cbe: 0.14 pF on c_pi, trades lb loss against gain} 560 90 0 0 0.2 0.2 {}
T {cout: 2.4 pF dc block} 560 120 0 0 0.2 0.2 {}
T {c_cas: 3.75 pF, ac ground at q2's base} 560 150 0 0 0.2 0.2 {}
T {r_l: about 80 ohm, with the 50 ohm port rc ~ 31 ohm} 560 -180 0 0 0.2 0.2 {}
T {r_d: about 63 ohm, drops 0.38 V at 6 mA and 27 C} 560 -150 0 0 0.2 0.2 {}
T {c_d: 7.3 pF supply-split decoupling, under the 75 um MIM limit} 560 -120 0 0 0.2 0.2 {}
T {wire estimates} -40 320 0 0 0.2 0.2 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=rfin}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=lb1}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=b1}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=e1}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=c2}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vl}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=rfout}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vcas}
C {iopin.sym} -400 -280 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 -240 0 0 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1a
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=c1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=b1}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=e1}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 0 0 0 {name=Q1b
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 170 -30 0 0 {name=l5 sig_type=std_logic lab=c1}
C {lab_pin.sym} 130 0 0 0 {name=l6 sig_type=std_logic lab=b1}
C {lab_pin.sym} 170 30 0 0 {name=l7 sig_type=std_logic lab=e1}
C {lab_pin.sym} 170 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=Q1c
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=c1}
C {lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=b1}
C {lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=e1}
C {lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 0 0 0 {name=Q1d
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 470 -30 0 0 {name=l13 sig_type=std_logic lab=c1}
C {lab_pin.sym} 430 0 0 0 {name=l14 sig_type=std_logic lab=b1}
C {lab_pin.sym} 470 30 0 0 {name=l15 sig_type=std_logic lab=e1}
C {lab_pin.sym} 470 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -150 0 0 0 {name=Qdummy1
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} -130 -30 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 0 0 1 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 30 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 0 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} -150 150 0 0 {name=Qdummy2
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} -130 120 0 0 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} -170 150 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 180 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} -130 150 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 -200 0 0 {name=Q2a
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 20 -230 0 0 {name=l17 sig_type=std_logic lab=c2}
C {lab_pin.sym} -20 -200 0 0 {name=l18 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 -170 0 0 {name=l19 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 -200 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 -200 0 0 {name=Q2b
model=npn13G2
spiceprefix=X
Nx=5
}
C {lab_pin.sym} 170 -230 0 0 {name=l21 sig_type=std_logic lab=c2}
C {lab_pin.sym} 130 -200 0 0 {name=l22 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 170 -170 0 0 {name=l23 sig_type=std_logic lab=c1}
C {lab_pin.sym} 170 -200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=Cin
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l25 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 600 30 0 0 {name=l26 sig_type=std_logic lab=lb1}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=Cbe
model=cap_cmim
w=9.5e-6
l=9.5e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 700 -30 0 0 {name=l27 sig_type=std_logic lab=b1}
C {lab_pin.sym} 700 30 0 0 {name=l28 sig_type=std_logic lab=e1}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=Cout
model=cap_cmim
w=40.0e-6
l=40.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -30 0 0 {name=l29 sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 30 0 0 {name=l30 sig_type=std_logic lab=rfout}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=Ccas
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 900 -30 0 0 {name=l31 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 900 30 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 600 -250 0 0 {name=RL
w=10.0e-6
l=2.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -280 0 0 {name=l33 sig_type=std_logic lab=vl}
C {lab_pin.sym} 600 -220 0 0 {name=l34 sig_type=std_logic lab=c2}
C {sg13g2_pr/rppd.sym} 700 -250 0 0 {name=RD
w=20.0e-6
l=4.6e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 700 -280 0 0 {name=l35 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 700 -220 0 0 {name=l36 sig_type=std_logic lab=vl}
C {sg13g2_pr/cap_cmim.sym} 800 -250 0 0 {name=CD
model=cap_cmim
w=70.0e-6
l=70.0e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 800 -280 0 0 {name=l37 sig_type=std_logic lab=vl}
C {lab_pin.sym} 800 -220 0 0 {name=l38 sig_type=std_logic lab=vss}
C {capa.sym} 0 250 0 0 {name=Cwire_b1
m=1
value=5f
}
C {lab_pin.sym} 0 220 0 0 {name=l39 sig_type=std_logic lab=b1}
C {lab_pin.sym} 0 280 0 0 {name=l40 sig_type=std_logic lab=vss}
C {capa.sym} 100 250 0 0 {name=Cwire_e1
m=1
value=5f
}
C {lab_pin.sym} 100 220 0 0 {name=l41 sig_type=std_logic lab=e1}
C {lab_pin.sym} 100 280 0 0 {name=l42 sig_type=std_logic lab=vss}
C {capa.sym} 200 250 0 0 {name=Cwire_c1
m=1
value=3f
}
C {lab_pin.sym} 200 220 0 0 {name=l43 sig_type=std_logic lab=c1}
C {lab_pin.sym} 200 280 0 0 {name=l44 sig_type=std_logic lab=vss}
C {capa.sym} 300 250 0 0 {name=Cwire_c2
m=1
value=5f
}
C {lab_pin.sym} 300 220 0 0 {name=l45 sig_type=std_logic lab=c2}
C {lab_pin.sym} 300 280 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=RBC
w=0.5e-6
l=36.8e-6
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 370 0 0 {name=l47 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1200 430 0 0 {name=l48 sig_type=std_logic lab=vss}
T {r_bc: 100 kohm bleed, c1 cannot float up to vcas in the dead state} 1140 470 0 0 0.2 0.2 {}
