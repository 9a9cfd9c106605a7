v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R_E rppd 8u / 2.38u, 86 ohm a unit
two in parallel give 43 ohm an end
with r_e' they set R_in near 140 ohm differential
and the input intercept} -420 120 0 0 0.2 0.2 {}
T {eight Nx=1 instances an end, each its own area draw
0.15 mA each, 1.2 mA an end at 27 C} 80 150 0 0 0.2 0.2 {}
N -440 -20 -280 -20 {lab=e_p}
N -280 -20 -160 -20 {lab=e_p}
N -280 10 -280 -20 {lab=e_p}
N -160 10 -160 -20 {lab=e_p}
N -280 70 -160 70 {lab=emitter_p}
N -160 70 20 70 {lab=emitter_p}
N 20 70 140 70 {lab=emitter_p}
N 140 70 260 70 {lab=emitter_p}
N 260 70 380 70 {lab=emitter_p}
N 380 70 500 70 {lab=emitter_p}
N 500 70 620 70 {lab=emitter_p}
N 620 70 740 70 {lab=emitter_p}
N 740 70 860 70 {lab=emitter_p}
N 20 30 20 70 {lab=emitter_p}
N 140 30 140 70 {lab=emitter_p}
N 260 30 260 70 {lab=emitter_p}
N 380 30 380 70 {lab=emitter_p}
N 500 30 500 70 {lab=emitter_p}
N 620 30 620 70 {lab=emitter_p}
N 740 30 740 70 {lab=emitter_p}
N 860 30 860 70 {lab=emitter_p}
N 20 -30 20 -100 {lab=x_p}
N 140 -30 140 -100 {lab=x_p}
N 260 -30 260 -100 {lab=x_p}
N 380 -30 380 -100 {lab=x_p}
N 500 -30 500 -100 {lab=x_p}
N 620 -30 620 -100 {lab=x_p}
N 740 -30 740 -100 {lab=x_p}
N 860 -30 860 -100 {lab=x_p}
N 20 -100 140 -100 {lab=x_p}
N 140 -100 260 -100 {lab=x_p}
N 260 -100 380 -100 {lab=x_p}
N 380 -100 500 -100 {lab=x_p}
N 500 -100 620 -100 {lab=x_p}
N 620 -100 740 -100 {lab=x_p}
N 740 -100 860 -100 {lab=x_p}
N 860 -100 1000 -100 {lab=x_p}
N -20 0 -20 -60 {lab=v_cb}
N 100 0 100 -60 {lab=v_cb}
N 220 0 220 -60 {lab=v_cb}
N 340 0 340 -60 {lab=v_cb}
N 460 0 460 -60 {lab=v_cb}
N 580 0 580 -60 {lab=v_cb}
N 700 0 700 -60 {lab=v_cb}
N 820 0 820 -60 {lab=v_cb}
N -60 -60 -20 -60 {lab=v_cb}
N -20 -60 100 -60 {lab=v_cb}
N 100 -60 220 -60 {lab=v_cb}
N 220 -60 340 -60 {lab=v_cb}
N 340 -60 460 -60 {lab=v_cb}
N 460 -60 580 -60 {lab=v_cb}
N 580 -60 700 -60 {lab=v_cb}
N 700 -60 820 -60 {lab=v_cb}
N -440 240 -60 240 {lab=v_cb}
N -60 -60 -60 240 {lab=v_cb}
N -60 240 -60 380 {lab=v_cb}
N -60 380 -20 380 {lab=v_cb}
N 20 0 60 0 {lab=vss}
N 140 0 180 0 {lab=vss}
N 260 0 300 0 {lab=vss}
N 380 0 420 0 {lab=vss}
N 500 0 540 0 {lab=vss}
N 620 0 660 0 {lab=vss}
N 740 0 780 0 {lab=vss}
N 860 0 900 0 {lab=vss}
N 60 0 60 110 {lab=vss}
N 180 0 180 110 {lab=vss}
N 300 0 300 110 {lab=vss}
N 420 0 420 110 {lab=vss}
N 540 0 540 110 {lab=vss}
N 660 0 660 110 {lab=vss}
N 780 0 780 110 {lab=vss}
N 900 0 900 110 {lab=vss}
N 60 110 180 110 {lab=vss}
N 180 110 300 110 {lab=vss}
N 300 110 420 110 {lab=vss}
N 420 110 540 110 {lab=vss}
N 540 110 660 110 {lab=vss}
N 660 110 780 110 {lab=vss}
N 780 110 900 110 {lab=vss}
N 900 110 940 110 {lab=vss}
N 940 110 940 550 {lab=vss}
N -440 420 -280 420 {lab=e_n}
N -280 420 -160 420 {lab=e_n}
N -280 450 -280 420 {lab=e_n}
N -160 450 -160 420 {lab=e_n}
N -280 510 -160 510 {lab=emitter_n}
N -160 510 20 510 {lab=emitter_n}
N 20 510 140 510 {lab=emitter_n}
N 140 510 260 510 {lab=emitter_n}
N 260 510 380 510 {lab=emitter_n}
N 380 510 500 510 {lab=emitter_n}
N 500 510 620 510 {lab=emitter_n}
N 620 510 740 510 {lab=emitter_n}
N 740 510 860 510 {lab=emitter_n}
N 20 470 20 510 {lab=emitter_n}
N 140 470 140 510 {lab=emitter_n}
N 260 470 260 510 {lab=emitter_n}
N 380 470 380 510 {lab=emitter_n}
N 500 470 500 510 {lab=emitter_n}
N 620 470 620 510 {lab=emitter_n}
N 740 470 740 510 {lab=emitter_n}
N 860 470 860 510 {lab=emitter_n}
N 20 410 20 340 {lab=x_n}
N 140 410 140 340 {lab=x_n}
N 260 410 260 340 {lab=x_n}
N 380 410 380 340 {lab=x_n}
N 500 410 500 340 {lab=x_n}
N 620 410 620 340 {lab=x_n}
N 740 410 740 340 {lab=x_n}
N 860 410 860 340 {lab=x_n}
N 20 340 140 340 {lab=x_n}
N 140 340 260 340 {lab=x_n}
N 260 340 380 340 {lab=x_n}
N 380 340 500 340 {lab=x_n}
N 500 340 620 340 {lab=x_n}
N 620 340 740 340 {lab=x_n}
N 740 340 860 340 {lab=x_n}
N 860 340 1000 340 {lab=x_n}
N -20 440 -20 380 {lab=v_cb}
N 100 440 100 380 {lab=v_cb}
N 220 440 220 380 {lab=v_cb}
N 340 440 340 380 {lab=v_cb}
N 460 440 460 380 {lab=v_cb}
N 580 440 580 380 {lab=v_cb}
N 700 440 700 380 {lab=v_cb}
N 820 440 820 380 {lab=v_cb}
N -20 380 100 380 {lab=v_cb}
N 100 380 220 380 {lab=v_cb}
N 220 380 340 380 {lab=v_cb}
N 340 380 460 380 {lab=v_cb}
N 460 380 580 380 {lab=v_cb}
N 580 380 700 380 {lab=v_cb}
N 700 380 820 380 {lab=v_cb}
N 20 440 60 440 {lab=vss}
N 140 440 180 440 {lab=vss}
N 260 440 300 440 {lab=vss}
N 380 440 420 440 {lab=vss}
N 500 440 540 440 {lab=vss}
N 620 440 660 440 {lab=vss}
N 740 440 780 440 {lab=vss}
N 860 440 900 440 {lab=vss}
N 60 440 60 550 {lab=vss}
N 180 440 180 550 {lab=vss}
N 300 440 300 550 {lab=vss}
N 420 440 420 550 {lab=vss}
N 540 440 540 550 {lab=vss}
N 660 440 660 550 {lab=vss}
N 780 440 780 550 {lab=vss}
N 900 440 900 550 {lab=vss}
N -440 550 60 550 {lab=vss}
N 60 550 180 550 {lab=vss}
N 180 550 300 550 {lab=vss}
N 300 550 420 550 {lab=vss}
N 420 550 540 550 {lab=vss}
N 540 550 660 550 {lab=vss}
N 660 550 780 550 {lab=vss}
N 780 550 900 550 {lab=vss}
N 900 550 940 550 {lab=vss}
C {iopin.sym} -440 -20 0 1 {name=p1 lab=e_p}
C {iopin.sym} -440 420 0 1 {name=p2 lab=e_n}
C {iopin.sym} 1000 -100 0 0 {name=p3 lab=x_p}
C {iopin.sym} 1000 340 0 0 {name=p4 lab=x_n}
C {iopin.sym} -440 240 0 1 {name=p5 lab=v_cb}
C {iopin.sym} -440 550 0 1 {name=p6 lab=vss}
C {sg13g2_pr/rppd.sym} -280 40 0 0 {name=REP1 w=8u l=2.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -160 40 0 0 {name=REP2 w=8u l=2.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=emitter_p}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QCBP1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 120 0 0 0 {name=QCBP2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 240 0 0 0 {name=QCBP3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 360 0 0 0 {name=QCBP4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=QCBP5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QCBP6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 720 0 0 0 {name=QCBP7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 840 0 0 0 {name=QCBP8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -280 480 0 0 {name=REN1 w=8u l=2.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -160 480 0 0 {name=REN2 w=8u l=2.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 20 510 0 0 {name=l2 sig_type=std_logic lab=emitter_n}
C {sg13g2_pr/npn13G2.sym} 0 440 0 0 {name=QCBN1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 120 440 0 0 {name=QCBN2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 240 440 0 0 {name=QCBN3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 360 440 0 0 {name=QCBN4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 440 0 0 {name=QCBN5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 600 440 0 0 {name=QCBN6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 720 440 0 0 {name=QCBN7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 840 440 0 0 {name=QCBN8 model=npn13G2 spiceprefix=X Nx=1}
