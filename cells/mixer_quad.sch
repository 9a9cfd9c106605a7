v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C_lo cmim 40u x 40u, 2.4 pF
11 ohm at 5.9 GHz beside
the 50 ohm termination} -590 -310 0 0 0.2 0.2 {}
T {R_T rppd 6u / 0.88u
50 ohm to lo_cm} -590 -140 0 0 0.2 0.2 {}
T {R_L rppd 4u / 11.3u, 750 ohm
45 um2 for a low offset
C_L cmim 86u x 86u, 11.1 pF
pole near 20 MHz with the baseband load} 300 -370 0 0 0.2 0.2 {}
T {four Nx=1 instances a position so that the 10 % area draw of each instance averages, as the crossing instants set I/Q balance
each position carries the node's whole 1.2 mA for a quarter of the LO period, 0.3 mA an instance} 0 140 0 0 0.2 0.2 {}
N -600 -400 570 -400 {lab=vcc}
N 570 -400 710 -400 {lab=vcc}
N 710 -400 970 -400 {lab=vcc}
N 970 -400 1110 -400 {lab=vcc}
N 570 -340 570 -400 {lab=vcc}
N 710 -340 710 -400 {lab=vcc}
N 970 -340 970 -400 {lab=vcc}
N 1110 -340 1110 -400 {lab=vcc}
N 570 -280 570 -210 {lab=bbp}
N 570 -210 710 -210 {lab=bbp}
N 710 -280 710 -210 {lab=bbp}
N 710 -210 710 -170 {lab=bbp}
N 970 -280 970 -210 {lab=bbn}
N 970 -210 1110 -210 {lab=bbn}
N 1110 -280 1110 -210 {lab=bbn}
N 970 -210 970 -130 {lab=bbn}
N 1110 -210 1820 -210 {lab=bbn}
N 20 -170 120 -170 {lab=bbp}
N 120 -170 220 -170 {lab=bbp}
N 220 -170 320 -170 {lab=bbp}
N 320 -170 710 -170 {lab=bbp}
N 710 -170 1400 -170 {lab=bbp}
N 1400 -170 1500 -170 {lab=bbp}
N 1500 -170 1600 -170 {lab=bbp}
N 1600 -170 1700 -170 {lab=bbp}
N 1700 -170 1820 -170 {lab=bbp}
N 480 -130 580 -130 {lab=bbn}
N 580 -130 680 -130 {lab=bbn}
N 680 -130 780 -130 {lab=bbn}
N 780 -130 940 -130 {lab=bbn}
N 940 -130 970 -130 {lab=bbn}
N 970 -130 1040 -130 {lab=bbn}
N 1040 -130 1140 -130 {lab=bbn}
N 1140 -130 1240 -130 {lab=bbn}
N 20 -30 20 -170 {lab=bbp}
N 120 -30 120 -170 {lab=bbp}
N 220 -30 220 -170 {lab=bbp}
N 320 -30 320 -170 {lab=bbp}
N 480 -30 480 -130 {lab=bbn}
N 580 -30 580 -130 {lab=bbn}
N 680 -30 680 -130 {lab=bbn}
N 780 -30 780 -130 {lab=bbn}
N 940 -30 940 -130 {lab=bbn}
N 1040 -30 1040 -130 {lab=bbn}
N 1140 -30 1140 -130 {lab=bbn}
N 1240 -30 1240 -130 {lab=bbn}
N 1400 -30 1400 -170 {lab=bbp}
N 1500 -30 1500 -170 {lab=bbp}
N 1600 -30 1600 -170 {lab=bbp}
N 1700 -30 1700 -170 {lab=bbp}
N -600 -350 -360 -350 {lab=lon}
N -360 -290 -200 -290 {lab=lo_base_n}
N -200 -260 -200 -290 {lab=lo_base_n}
N -200 -290 -60 -290 {lab=lo_base_n}
N -60 -290 -60 -90 {lab=lo_base_n}
N -60 -90 440 -90 {lab=lo_base_n}
N 440 -90 540 -90 {lab=lo_base_n}
N 540 -90 640 -90 {lab=lo_base_n}
N 640 -90 740 -90 {lab=lo_base_n}
N 740 -90 1360 -90 {lab=lo_base_n}
N 1360 -90 1460 -90 {lab=lo_base_n}
N 1460 -90 1560 -90 {lab=lo_base_n}
N 1560 -90 1660 -90 {lab=lo_base_n}
N 440 0 440 -90 {lab=lo_base_n}
N 540 0 540 -90 {lab=lo_base_n}
N 640 0 640 -90 {lab=lo_base_n}
N 740 0 740 -90 {lab=lo_base_n}
N 1360 0 1360 -90 {lab=lo_base_n}
N 1460 0 1460 -90 {lab=lo_base_n}
N 1560 0 1560 -90 {lab=lo_base_n}
N 1660 0 1660 -90 {lab=lo_base_n}
N -600 -170 -200 -170 {lab=lo_cm}
N -200 -200 -200 -170 {lab=lo_cm}
N -200 -170 -200 -140 {lab=lo_cm}
N -200 -80 -200 -50 {lab=lo_base_p}
N -360 -50 -200 -50 {lab=lo_base_p}
N -200 -50 -20 -50 {lab=lo_base_p}
N -20 -50 80 -50 {lab=lo_base_p}
N 80 -50 180 -50 {lab=lo_base_p}
N 180 -50 280 -50 {lab=lo_base_p}
N 280 -50 900 -50 {lab=lo_base_p}
N 900 -50 1000 -50 {lab=lo_base_p}
N 1000 -50 1100 -50 {lab=lo_base_p}
N 1100 -50 1200 -50 {lab=lo_base_p}
N -20 0 -20 -50 {lab=lo_base_p}
N 80 0 80 -50 {lab=lo_base_p}
N 180 0 180 -50 {lab=lo_base_p}
N 280 0 280 -50 {lab=lo_base_p}
N 900 0 900 -50 {lab=lo_base_p}
N 1000 0 1000 -50 {lab=lo_base_p}
N 1100 0 1100 -50 {lab=lo_base_p}
N 1200 0 1200 -50 {lab=lo_base_p}
N -600 10 -360 10 {lab=lop}
N -600 70 20 70 {lab=x_p}
N 20 70 120 70 {lab=x_p}
N 120 70 220 70 {lab=x_p}
N 220 70 320 70 {lab=x_p}
N 320 70 480 70 {lab=x_p}
N 480 70 580 70 {lab=x_p}
N 580 70 680 70 {lab=x_p}
N 680 70 780 70 {lab=x_p}
N 20 30 20 70 {lab=x_p}
N 120 30 120 70 {lab=x_p}
N 220 30 220 70 {lab=x_p}
N 320 30 320 70 {lab=x_p}
N 480 30 480 70 {lab=x_p}
N 580 30 580 70 {lab=x_p}
N 680 30 680 70 {lab=x_p}
N 780 30 780 70 {lab=x_p}
N 940 70 1040 70 {lab=x_n}
N 1040 70 1140 70 {lab=x_n}
N 1140 70 1240 70 {lab=x_n}
N 1240 70 1400 70 {lab=x_n}
N 1400 70 1500 70 {lab=x_n}
N 1500 70 1600 70 {lab=x_n}
N 1600 70 1700 70 {lab=x_n}
N 1700 70 1820 70 {lab=x_n}
N 940 30 940 70 {lab=x_n}
N 1040 30 1040 70 {lab=x_n}
N 1140 30 1140 70 {lab=x_n}
N 1240 30 1240 70 {lab=x_n}
N 1400 30 1400 70 {lab=x_n}
N 1500 30 1500 70 {lab=x_n}
N 1600 30 1600 70 {lab=x_n}
N 1700 30 1700 70 {lab=x_n}
N 20 0 60 0 {lab=vss}
N 120 0 160 0 {lab=vss}
N 220 0 260 0 {lab=vss}
N 320 0 360 0 {lab=vss}
N 480 0 520 0 {lab=vss}
N 580 0 620 0 {lab=vss}
N 680 0 720 0 {lab=vss}
N 780 0 820 0 {lab=vss}
N 940 0 980 0 {lab=vss}
N 1040 0 1080 0 {lab=vss}
N 1140 0 1180 0 {lab=vss}
N 1240 0 1280 0 {lab=vss}
N 1400 0 1440 0 {lab=vss}
N 1500 0 1540 0 {lab=vss}
N 1600 0 1640 0 {lab=vss}
N 1700 0 1740 0 {lab=vss}
N 60 0 60 110 {lab=vss}
N 160 0 160 110 {lab=vss}
N 260 0 260 110 {lab=vss}
N 360 0 360 110 {lab=vss}
N 520 0 520 110 {lab=vss}
N 620 0 620 110 {lab=vss}
N 720 0 720 110 {lab=vss}
N 820 0 820 110 {lab=vss}
N 980 0 980 110 {lab=vss}
N 1080 0 1080 110 {lab=vss}
N 1180 0 1180 110 {lab=vss}
N 1280 0 1280 110 {lab=vss}
N 1440 0 1440 110 {lab=vss}
N 1540 0 1540 110 {lab=vss}
N 1640 0 1640 110 {lab=vss}
N 1740 0 1740 110 {lab=vss}
N -600 110 60 110 {lab=vss}
N 60 110 160 110 {lab=vss}
N 160 110 260 110 {lab=vss}
N 260 110 360 110 {lab=vss}
N 360 110 520 110 {lab=vss}
N 520 110 620 110 {lab=vss}
N 620 110 720 110 {lab=vss}
N 720 110 820 110 {lab=vss}
N 820 110 980 110 {lab=vss}
N 980 110 1080 110 {lab=vss}
N 1080 110 1180 110 {lab=vss}
N 1180 110 1280 110 {lab=vss}
N 1280 110 1440 110 {lab=vss}
N 1440 110 1540 110 {lab=vss}
N 1540 110 1640 110 {lab=vss}
N 1640 110 1740 110 {lab=vss}
C {iopin.sym} -600 70 0 1 {name=p1 lab=x_p}
C {iopin.sym} 1820 70 0 0 {name=p2 lab=x_n}
C {iopin.sym} -600 10 0 1 {name=p3 lab=lop}
C {iopin.sym} -600 -350 0 1 {name=p4 lab=lon}
C {iopin.sym} 1820 -170 0 0 {name=p5 lab=bbp}
C {iopin.sym} 1820 -210 0 0 {name=p6 lab=bbn}
C {iopin.sym} -600 -170 0 1 {name=p7 lab=lo_cm}
C {iopin.sym} -600 -400 0 1 {name=p8 lab=vcc}
C {iopin.sym} -600 110 0 1 {name=p9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QSW1A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 100 0 0 0 {name=QSW1B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QSW1C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QSW1D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 460 0 0 0 {name=QSW2A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 560 0 0 0 {name=QSW2B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 660 0 0 0 {name=QSW2C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 760 0 0 0 {name=QSW2D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 920 0 0 0 {name=QSW3A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1020 0 0 0 {name=QSW3B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1120 0 0 0 {name=QSW3C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1220 0 0 0 {name=QSW3D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1380 0 0 0 {name=QSW4A model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1480 0 0 0 {name=QSW4B model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1580 0 0 0 {name=QSW4C model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1680 0 0 0 {name=QSW4D model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/cap_cmim.sym} -360 -20 2 1 {name=CLOP model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -360 -320 0 0 {name=CLON model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -200 -110 2 1 {name=RTP w=6u l=0.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -200 -230 0 0 {name=RTN w=6u l=0.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 710 -310 0 0 {name=RLP w=4u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 970 -310 0 0 {name=RLN w=4u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 570 -310 2 1 {name=CLP model=cap_cmim w=86u l=86u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1110 -310 2 1 {name=CLN model=cap_cmim w=86u l=86u m=1 spiceprefix=X}
C {lab_wire.sym} -200 -290 0 0 {name=l1 sig_type=std_logic lab=lo_base_n}
C {lab_wire.sym} -200 -50 0 0 {name=l2 sig_type=std_logic lab=lo_base_p}
