v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {c_in 3.75 pF dc block
-7 ohm at 5.9 GHz} -420 -20 0 0 0.2 0.2 {}
T {c_cas 3.75 pF
ac ground at q2 base} -110 -110 0 0 0.2 0.2 {}
T {q2 cascode, two nx=5
about 3 mA each} 40 -250 0 0 0.2 0.2 {}
T {r_d about 63 ohm
drops 0.38 V at 6 mA and 27 C} 500 -510 0 0 0.2 0.2 {}
T {r_l about 80 ohm
rc near 31 ohm with the 50 ohm port} 500 -390 0 0 0.2 0.2 {}
T {c_d 7.3 pF supply split decoupling
kept under the 75 um mim limit} 880 -540 0 0 0.2 0.2 {}
T {c_out 2.4 pF dc block} 1080 -210 0 0 0.2 0.2 {}
T {wire estimate} 560 -170 0 0 0.2 0.2 {}
T {c_be 0.14 pF on c_pi
trades lb loss against gain} -200 220 0 0 0.2 0.2 {}
T {wire estimates} -360 300 0 0 0.2 0.2 {}
T {q1 four nx=5 in parallel
rb + re near 5 ohm at bias for noise
four draws for mismatch
nx=5 dummy at each end, every pin on vss
no current and no bias change} 140 380 0 0 0.2 0.2 {}
T {r_bc 100 kohm bleed
c1 cannot float up to vcas
in the dead state} 780 380 0 0 0.2 0.2 {}
T {wire estimate} 1000 150 0 0 0.2 0.2 {}
N -640 -560 760 -560 {lab=vcc}
N 760 -560 760 -520 {lab=vcc}
N 760 -460 760 -430 {lab=vl}
N 760 -430 760 -400 {lab=vl}
N 760 -430 960 -430 {lab=vl}
N 960 -430 1240 -430 {lab=vl}
N 960 -370 960 -350 {lab=vss}
N 760 -340 760 -300 {lab=c2}
N 300 -230 300 -300 {lab=c2}
N 440 -230 440 -300 {lab=c2}
N 300 -300 440 -300 {lab=c2}
N 440 -300 620 -300 {lab=c2}
N 620 -300 760 -300 {lab=c2}
N 760 -300 1100 -300 {lab=c2}
N 1100 -300 1240 -300 {lab=c2}
N 620 -300 620 -270 {lab=c2}
N 620 -210 620 -190 {lab=vss}
N 1100 -240 1240 -240 {lab=rfout}
N 300 -200 340 -200 {lab=vss}
N 340 -200 340 -180 {lab=vss}
N 440 -200 480 -200 {lab=vss}
N 480 -200 480 -180 {lab=vss}
N -640 -120 -200 -120 {lab=vcas}
N -200 -120 260 -120 {lab=vcas}
N 260 -120 400 -120 {lab=vcas}
N 260 -200 260 -120 {lab=vcas}
N 400 -200 400 -120 {lab=vcas}
N -200 -60 -200 -30 {lab=vss}
N -640 -40 -520 -40 {lab=rfin}
N -520 20 -640 20 {lab=lb1}
N 300 -170 300 20 {lab=c1}
N 440 -170 440 20 {lab=c1}
N 160 90 160 20 {lab=c1}
N 300 90 300 20 {lab=c1}
N 440 90 440 20 {lab=c1}
N 580 90 580 20 {lab=c1}
N 160 20 300 20 {lab=c1}
N 300 20 440 20 {lab=c1}
N 440 20 580 20 {lab=c1}
N 580 20 700 20 {lab=c1}
N 700 20 820 20 {lab=c1}
N 820 20 1000 20 {lab=c1}
N 820 20 820 50 {lab=c1}
N 1000 20 1000 50 {lab=c1}
N -640 60 -440 60 {lab=b1}
N -440 60 -200 60 {lab=b1}
N -200 60 120 60 {lab=b1}
N 120 60 260 60 {lab=b1}
N 260 60 400 60 {lab=b1}
N 400 60 540 60 {lab=b1}
N 120 120 120 60 {lab=b1}
N 260 120 260 60 {lab=b1}
N 400 120 400 60 {lab=b1}
N 540 120 540 60 {lab=b1}
N -440 60 -440 100 {lab=b1}
N -440 160 -440 175 {lab=vss}
N -200 60 -200 100 {lab=b1}
N -200 160 -200 200 {lab=e1}
N -640 200 -440 200 {lab=e1}
N -440 200 -200 200 {lab=e1}
N -200 200 160 200 {lab=e1}
N 160 200 300 200 {lab=e1}
N 300 200 440 200 {lab=e1}
N 440 200 580 200 {lab=e1}
N 160 150 160 200 {lab=e1}
N 300 150 300 200 {lab=e1}
N 440 150 440 200 {lab=e1}
N 580 150 580 200 {lab=e1}
N -440 200 -440 230 {lab=e1}
N -440 290 -440 360 {lab=vss}
N 160 120 200 120 {lab=vss}
N 300 120 340 120 {lab=vss}
N 440 120 480 120 {lab=vss}
N 580 120 620 120 {lab=vss}
N 200 120 200 360 {lab=vss}
N 340 120 340 360 {lab=vss}
N 480 120 480 360 {lab=vss}
N 620 120 620 360 {lab=vss}
N 20 90 20 120 {lab=vss}
N 20 120 20 150 {lab=vss}
N -20 120 -20 150 {lab=vss}
N -20 150 20 150 {lab=vss}
N 20 150 20 360 {lab=vss}
N 720 90 720 120 {lab=vss}
N 720 120 720 150 {lab=vss}
N 680 120 680 150 {lab=vss}
N 680 150 720 150 {lab=vss}
N 720 150 720 360 {lab=vss}
N 820 110 820 360 {lab=vss}
N 1000 110 1000 360 {lab=vss}
N -640 360 -440 360 {lab=vss}
N -440 360 20 360 {lab=vss}
N 20 360 200 360 {lab=vss}
N 200 360 340 360 {lab=vss}
N 340 360 480 360 {lab=vss}
N 480 360 620 360 {lab=vss}
N 620 360 720 360 {lab=vss}
N 720 360 820 360 {lab=vss}
N 820 360 1000 360 {lab=vss}
C {iopin.sym} -640 -40 0 1 {name=p1 lab=rfin}
C {iopin.sym} -640 20 0 1 {name=p2 lab=lb1}
C {iopin.sym} -640 60 0 1 {name=p3 lab=b1}
C {iopin.sym} -640 200 0 1 {name=p4 lab=e1}
C {iopin.sym} 1240 -300 0 0 {name=p5 lab=c2}
C {iopin.sym} 1240 -430 0 0 {name=p6 lab=vl}
C {iopin.sym} 1240 -240 0 0 {name=p7 lab=rfout}
C {iopin.sym} -640 -120 0 1 {name=p8 lab=vcas}
C {iopin.sym} -640 -560 0 1 {name=p9 lab=vcc}
C {iopin.sym} -640 360 0 1 {name=p10 lab=vss}
C {sg13g2_pr/npn13G2.sym} 140 120 0 0 {name=Q1a model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 280 120 0 0 {name=Q1b model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 420 120 0 0 {name=Q1c model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 560 120 0 0 {name=Q1d model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 0 120 0 0 {name=Qdummy1 model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 700 120 0 0 {name=Qdummy2 model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 280 -200 0 0 {name=Q2a model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/npn13G2.sym} 420 -200 0 0 {name=Q2b model=npn13G2 spiceprefix=X Nx=5}
C {sg13g2_pr/cap_cmim.sym} -520 -10 0 0 {name=Cin model=cap_cmim w=50.0e-6 l=50.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -200 130 0 0 {name=Cbe model=cap_cmim w=9.5e-6 l=9.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1100 -270 0 0 {name=Cout model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -200 -90 0 0 {name=Ccas model=cap_cmim w=50.0e-6 l=50.0e-6 m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 760 -370 0 0 {name=RL w=10.0e-6 l=2.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 760 -490 0 0 {name=RD w=20.0e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 960 -400 0 0 {name=CD model=cap_cmim w=70.0e-6 l=70.0e-6 m=1 spiceprefix=X}
C {capa.sym} -440 130 0 0 {name=Cwire_b1 m=1 value=5f}
C {capa.sym} -440 260 0 0 {name=Cwire_e1 m=1 value=5f}
C {capa.sym} 1000 80 0 0 {name=Cwire_c1 m=1 value=3f}
C {capa.sym} 620 -240 0 0 {name=Cwire_c2 m=1 value=5f}
C {sg13g2_pr/rhigh.sym} 820 80 0 0 {name=RBC w=0.5e-6 l=36.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -350 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -190 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -180 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -180 0 1 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 -30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} -440 175 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_wire.sym} 700 20 0 0 {name=l7 sig_type=std_logic lab=c1}
