v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MPB is the mirror diode of the xN side and MPA the x1 side, 60 uA each, long l for matching
RSB 6.6 kohm in two units keeps Vce of the xN side under 1.5 V at ff_cold
RSA matches the x1 drain to the xN side, its units interleaved with RSB
QA x1 side, two instances
QB xN side, sixteen instances, N = 8
RE sets I = Vt ln 8 / RE, 60 uA at 27 C
RSH 200 kohm, leakage cannot start the cell} 420 -340 0 0 0.2 0.2 {}
T {MPR is MPB x 8/3, 0.15 mA into QR once the CB bases and RBL have taken theirs
QR is a replica of one CB device at 0.15 mA
RRE and RRT are R_E and RTAIL made 4 and 16 times narrower at the same length
so their heads scale too, 344 ohm and 1 kohm
RBL 200 kohm keeps a DC path from v_cb to vss while the bias is dead
CCB 3.75 pF is the RF ground of the CB bases} -790 130 0 0 0.2 0.2 {}
T {MPN is MPB / 6, 10 uA into the sink diode MND
MNS is the detector, twice MND, and holds st low against RST at ff_cold
RST 540 kohm pull-up is a resistor and not a current source, so st settles on a slow ramp
MNI injects, pulling the mirror gate down while the cell is dead} 2080 130 0 0 0.2 0.2 {}
T {lo_cm = 0.4 vcc + 0.6 (2 Vbe) - I_MNL (RLT || RLB)
two Vbe less a PTAT drop follow 1.25 V less the load's drop within 15 mV from -40 to 125 C
RLT 4.5 kohm upper arm moves lo_cm 0.4 V a volt of vcc, RLB 2.3 kohm lower arm
QL1 and QL2 are the arm's CTAT end
MNL is MND x 5, 50 uA PTAT for the load's drop
MNK pulls lo_cm down to RK in the dead state, on only while st is high
RK 9 kohm splits the dead vcc between quad and CB, each under 1.5 V
CLO 3.75 pF returns the LO terminations} 2860 130 0 0 0.2 0.2 {}
T {RTAIL 62.5 ohm
0.15 V at 2.4 mA and 27 C} 3600 -110 0 0 0.2 0.2 {}
N -800 -500 -380 -500 {lab=vcc}
N -380 -500 -350 -500 {lab=vcc}
N -350 -500 20 -500 {lab=vcc}
N 20 -500 50 -500 {lab=vcc}
N 50 -500 280 -500 {lab=vcc}
N 280 -500 310 -500 {lab=vcc}
N 310 -500 2160 -500 {lab=vcc}
N 2160 -500 2190 -500 {lab=vcc}
N 2190 -500 2420 -500 {lab=vcc}
N 2420 -500 3420 -500 {lab=vcc}
N -380 -450 -380 -500 {lab=vcc}
N -380 -420 -350 -420 {lab=vcc}
N -350 -420 -350 -500 {lab=vcc}
N 20 -450 20 -500 {lab=vcc}
N 20 -420 50 -420 {lab=vcc}
N 50 -420 50 -500 {lab=vcc}
N 280 -450 280 -500 {lab=vcc}
N 280 -420 310 -420 {lab=vcc}
N 310 -420 310 -500 {lab=vcc}
N 2160 -450 2160 -500 {lab=vcc}
N 2160 -420 2190 -420 {lab=vcc}
N 2190 -420 2190 -500 {lab=vcc}
N 2420 -260 2420 -500 {lab=vcc}
N 3420 -460 3420 -500 {lab=vcc}
N -420 -360 -20 -360 {lab=pg}
N -20 -360 240 -360 {lab=pg}
N 240 -360 280 -360 {lab=pg}
N 280 -360 2120 -360 {lab=pg}
N 2120 -360 2680 -360 {lab=pg}
N -420 -420 -420 -360 {lab=pg}
N -20 -420 -20 -360 {lab=pg}
N 240 -420 240 -360 {lab=pg}
N 280 -390 280 -360 {lab=pg}
N 280 -360 280 -330 {lab=pg}
N 2120 -420 2120 -360 {lab=pg}
N 2680 -90 2680 -360 {lab=pg}
N -800 -300 -620 -300 {lab=v_cb}
N -620 -300 -500 -300 {lab=v_cb}
N -500 -300 -380 -300 {lab=v_cb}
N -380 -390 -380 -300 {lab=v_cb}
N -380 -300 -380 -260 {lab=v_cb}
N -380 -260 -380 -230 {lab=v_cb}
N -420 -200 -420 -260 {lab=v_cb}
N -420 -260 -380 -260 {lab=v_cb}
N -500 -300 -500 10 {lab=v_cb}
N -620 -300 -620 10 {lab=v_cb}
N -380 -170 -380 -140 {lab=rr}
N -380 -80 -380 -50 {lab=rt}
N -380 -200 -300 -200 {lab=vss}
N -300 -200 -300 100 {lab=vss}
N -380 10 -380 100 {lab=vss}
N -500 70 -500 100 {lab=vss}
N -620 70 -620 100 {lab=vss}
N 20 -390 20 -330 {lab=ra}
N 20 -270 20 -240 {lab=sa}
N 20 -180 20 -120 {lab=bl}
N 280 -270 280 -240 {lab=sb}
N 280 -180 280 -160 {lab=cb}
N -140 -120 -20 -120 {lab=bl}
N -20 -120 20 -120 {lab=bl}
N 20 -120 100 -120 {lab=bl}
N 100 -120 140 -120 {lab=bl}
N 140 -120 360 -120 {lab=bl}
N 360 -120 460 -120 {lab=bl}
N 460 -120 560 -120 {lab=bl}
N 560 -120 660 -120 {lab=bl}
N 660 -120 760 -120 {lab=bl}
N 760 -120 860 -120 {lab=bl}
N 860 -120 960 -120 {lab=bl}
N 960 -120 1060 -120 {lab=bl}
N 1060 -120 1160 -120 {lab=bl}
N 1160 -120 1260 -120 {lab=bl}
N 1260 -120 1360 -120 {lab=bl}
N 1360 -120 1460 -120 {lab=bl}
N 1460 -120 1560 -120 {lab=bl}
N 1560 -120 1660 -120 {lab=bl}
N 1660 -120 1760 -120 {lab=bl}
N 1760 -120 1860 -120 {lab=bl}
N 20 -90 20 -120 {lab=bl}
N -20 -60 -20 -120 {lab=bl}
N 140 -90 140 -120 {lab=bl}
N 100 -60 100 -120 {lab=bl}
N -140 -60 -140 100 {lab=vss}
N 20 -30 20 100 {lab=vss}
N 140 -30 140 100 {lab=vss}
N 20 -60 60 -60 {lab=vss}
N 60 -60 60 100 {lab=vss}
N 140 -60 180 -60 {lab=vss}
N 180 -60 180 100 {lab=vss}
N 360 -60 360 -120 {lab=bl}
N 460 -60 460 -120 {lab=bl}
N 560 -60 560 -120 {lab=bl}
N 660 -60 660 -120 {lab=bl}
N 760 -60 760 -120 {lab=bl}
N 860 -60 860 -120 {lab=bl}
N 960 -60 960 -120 {lab=bl}
N 1060 -60 1060 -120 {lab=bl}
N 1160 -60 1160 -120 {lab=bl}
N 1260 -60 1260 -120 {lab=bl}
N 1360 -60 1360 -120 {lab=bl}
N 1460 -60 1460 -120 {lab=bl}
N 1560 -60 1560 -120 {lab=bl}
N 1660 -60 1660 -120 {lab=bl}
N 1760 -60 1760 -120 {lab=bl}
N 1860 -60 1860 -120 {lab=bl}
N 280 -160 400 -160 {lab=cb}
N 400 -160 500 -160 {lab=cb}
N 500 -160 600 -160 {lab=cb}
N 600 -160 700 -160 {lab=cb}
N 700 -160 800 -160 {lab=cb}
N 800 -160 900 -160 {lab=cb}
N 900 -160 1000 -160 {lab=cb}
N 1000 -160 1100 -160 {lab=cb}
N 1100 -160 1200 -160 {lab=cb}
N 1200 -160 1300 -160 {lab=cb}
N 1300 -160 1400 -160 {lab=cb}
N 1400 -160 1500 -160 {lab=cb}
N 1500 -160 1600 -160 {lab=cb}
N 1600 -160 1700 -160 {lab=cb}
N 1700 -160 1800 -160 {lab=cb}
N 1800 -160 1900 -160 {lab=cb}
N 400 -90 400 -160 {lab=cb}
N 500 -90 500 -160 {lab=cb}
N 600 -90 600 -160 {lab=cb}
N 700 -90 700 -160 {lab=cb}
N 800 -90 800 -160 {lab=cb}
N 900 -90 900 -160 {lab=cb}
N 1000 -90 1000 -160 {lab=cb}
N 1100 -90 1100 -160 {lab=cb}
N 1200 -90 1200 -160 {lab=cb}
N 1300 -90 1300 -160 {lab=cb}
N 1400 -90 1400 -160 {lab=cb}
N 1500 -90 1500 -160 {lab=cb}
N 1600 -90 1600 -160 {lab=cb}
N 1700 -90 1700 -160 {lab=cb}
N 1800 -90 1800 -160 {lab=cb}
N 1900 -90 1900 -160 {lab=cb}
N 400 -30 400 10 {lab=eb}
N 500 -30 500 10 {lab=eb}
N 600 -30 600 10 {lab=eb}
N 700 -30 700 10 {lab=eb}
N 800 -30 800 10 {lab=eb}
N 900 -30 900 10 {lab=eb}
N 1000 -30 1000 10 {lab=eb}
N 1100 -30 1100 10 {lab=eb}
N 1200 -30 1200 10 {lab=eb}
N 1300 -30 1300 10 {lab=eb}
N 1400 -30 1400 10 {lab=eb}
N 1500 -30 1500 10 {lab=eb}
N 1600 -30 1600 10 {lab=eb}
N 1700 -30 1700 10 {lab=eb}
N 1800 -30 1800 10 {lab=eb}
N 1900 -30 1900 10 {lab=eb}
N 400 10 500 10 {lab=eb}
N 500 10 600 10 {lab=eb}
N 600 10 700 10 {lab=eb}
N 700 10 800 10 {lab=eb}
N 800 10 900 10 {lab=eb}
N 900 10 1000 10 {lab=eb}
N 1000 10 1100 10 {lab=eb}
N 1100 10 1200 10 {lab=eb}
N 1200 10 1300 10 {lab=eb}
N 1300 10 1400 10 {lab=eb}
N 1400 10 1500 10 {lab=eb}
N 1500 10 1600 10 {lab=eb}
N 1600 10 1700 10 {lab=eb}
N 1700 10 1800 10 {lab=eb}
N 1800 10 1900 10 {lab=eb}
N 1900 10 1980 10 {lab=eb}
N 400 -60 440 -60 {lab=vss}
N 500 -60 540 -60 {lab=vss}
N 600 -60 640 -60 {lab=vss}
N 700 -60 740 -60 {lab=vss}
N 800 -60 840 -60 {lab=vss}
N 900 -60 940 -60 {lab=vss}
N 1000 -60 1040 -60 {lab=vss}
N 1100 -60 1140 -60 {lab=vss}
N 1200 -60 1240 -60 {lab=vss}
N 1300 -60 1340 -60 {lab=vss}
N 1400 -60 1440 -60 {lab=vss}
N 1500 -60 1540 -60 {lab=vss}
N 1600 -60 1640 -60 {lab=vss}
N 1700 -60 1740 -60 {lab=vss}
N 1800 -60 1840 -60 {lab=vss}
N 1900 -60 1940 -60 {lab=vss}
N 440 -60 440 100 {lab=vss}
N 540 -60 540 100 {lab=vss}
N 640 -60 640 100 {lab=vss}
N 740 -60 740 100 {lab=vss}
N 840 -60 840 100 {lab=vss}
N 940 -60 940 100 {lab=vss}
N 1040 -60 1040 100 {lab=vss}
N 1140 -60 1140 100 {lab=vss}
N 1240 -60 1240 100 {lab=vss}
N 1340 -60 1340 100 {lab=vss}
N 1440 -60 1440 100 {lab=vss}
N 1540 -60 1540 100 {lab=vss}
N 1640 -60 1640 100 {lab=vss}
N 1740 -60 1740 100 {lab=vss}
N 1840 -60 1840 100 {lab=vss}
N 1940 -60 1940 100 {lab=vss}
N 1980 70 1980 100 {lab=vss}
N 2160 -390 2160 -120 {lab=nd}
N 2160 -120 2160 -90 {lab=nd}
N 2080 -120 2160 -120 {lab=nd}
N 2080 -120 2080 -60 {lab=nd}
N 2080 -60 2120 -60 {lab=nd}
N 2160 -120 2340 -120 {lab=nd}
N 2340 -120 2860 -120 {lab=nd}
N 2340 -120 2340 -60 {lab=nd}
N 2340 -60 2380 -60 {lab=nd}
N 2860 -120 2860 -60 {lab=nd}
N 2860 -60 2900 -60 {lab=nd}
N 2160 -30 2160 100 {lab=vss}
N 2160 -60 2260 -60 {lab=vss}
N 2260 -60 2260 100 {lab=vss}
N 2420 -90 2420 -160 {lab=st}
N 2420 -200 2420 -160 {lab=st}
N 2420 -160 2600 -160 {lab=st}
N 2600 -160 3120 -160 {lab=st}
N 2600 -160 2600 -60 {lab=st}
N 2600 -60 2640 -60 {lab=st}
N 3120 -160 3120 -60 {lab=st}
N 3120 -60 3160 -60 {lab=st}
N 2420 -30 2420 100 {lab=vss}
N 2420 -60 2520 -60 {lab=vss}
N 2520 -60 2520 100 {lab=vss}
N 2680 -30 2680 100 {lab=vss}
N 2680 -60 2780 -60 {lab=vss}
N 2780 -60 2780 100 {lab=vss}
N 2940 -90 2940 -300 {lab=lo_cm}
N 2940 -30 2940 100 {lab=vss}
N 2940 -60 3040 -60 {lab=vss}
N 3040 -60 3040 100 {lab=vss}
N 3200 -90 3200 -300 {lab=lo_cm}
N 3200 -30 3200 10 {lab=lk}
N 3200 70 3200 100 {lab=vss}
N 3200 -60 3300 -60 {lab=vss}
N 3300 -60 3300 100 {lab=vss}
N 2940 -300 3200 -300 {lab=lo_cm}
N 3200 -300 3420 -300 {lab=lo_cm}
N 3420 -300 3560 -300 {lab=lo_cm}
N 3560 -300 3820 -300 {lab=lo_cm}
N 3420 -400 3420 -300 {lab=lo_cm}
N 3420 -300 3420 -270 {lab=lo_cm}
N 3420 -210 3420 -195 {lab=ld}
N 3420 -195 3420 -180 {lab=ld}
N 3380 -150 3380 -195 {lab=ld}
N 3380 -195 3420 -195 {lab=ld}
N 3420 -120 3420 -75 {lab=lm}
N 3420 -75 3420 -60 {lab=lm}
N 3380 -30 3380 -75 {lab=lm}
N 3380 -75 3420 -75 {lab=lm}
N 3420 0 3420 100 {lab=vss}
N 3420 -150 3480 -150 {lab=vss}
N 3480 -150 3480 -30 {lab=vss}
N 3420 -30 3480 -30 {lab=vss}
N 3480 -30 3480 100 {lab=vss}
N 3560 -300 3560 10 {lab=lo_cm}
N 3560 70 3560 100 {lab=vss}
N 3700 10 3700 -40 {lab=tap}
N 3700 -40 3820 -40 {lab=tap}
N 3700 70 3700 100 {lab=vss}
N -800 100 -620 100 {lab=vss}
N -620 100 -500 100 {lab=vss}
N -500 100 -380 100 {lab=vss}
N -380 100 -300 100 {lab=vss}
N -300 100 -140 100 {lab=vss}
N -140 100 20 100 {lab=vss}
N 20 100 60 100 {lab=vss}
N 60 100 140 100 {lab=vss}
N 140 100 180 100 {lab=vss}
N 180 100 440 100 {lab=vss}
N 440 100 540 100 {lab=vss}
N 540 100 640 100 {lab=vss}
N 640 100 740 100 {lab=vss}
N 740 100 840 100 {lab=vss}
N 840 100 940 100 {lab=vss}
N 940 100 1040 100 {lab=vss}
N 1040 100 1140 100 {lab=vss}
N 1140 100 1240 100 {lab=vss}
N 1240 100 1340 100 {lab=vss}
N 1340 100 1440 100 {lab=vss}
N 1440 100 1540 100 {lab=vss}
N 1540 100 1640 100 {lab=vss}
N 1640 100 1740 100 {lab=vss}
N 1740 100 1840 100 {lab=vss}
N 1840 100 1940 100 {lab=vss}
N 1940 100 1980 100 {lab=vss}
N 1980 100 2160 100 {lab=vss}
N 2160 100 2260 100 {lab=vss}
N 2260 100 2420 100 {lab=vss}
N 2420 100 2520 100 {lab=vss}
N 2520 100 2680 100 {lab=vss}
N 2680 100 2780 100 {lab=vss}
N 2780 100 2940 100 {lab=vss}
N 2940 100 3040 100 {lab=vss}
N 3040 100 3200 100 {lab=vss}
N 3200 100 3300 100 {lab=vss}
N 3300 100 3420 100 {lab=vss}
N 3420 100 3480 100 {lab=vss}
N 3480 100 3560 100 {lab=vss}
N 3560 100 3700 100 {lab=vss}
C {iopin.sym} 3820 -40 0 0 {name=p1 lab=tap}
C {iopin.sym} -800 -300 0 1 {name=p2 lab=v_cb}
C {iopin.sym} 3820 -300 0 0 {name=p3 lab=lo_cm}
C {iopin.sym} -800 -500 0 1 {name=p4 lab=vcc}
C {iopin.sym} -800 100 0 1 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 -420 0 0 {name=MPB l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=MPA l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 280 -300 0 0 {name=RSB1 w=1u l=12.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 280 -210 0 0 {name=RSB2 w=1u l=12.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 -300 0 0 {name=RSA1 w=1u l=12.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 20 -210 0 0 {name=RSA2 w=1u l=12.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 0 -60 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 120 -60 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 380 -60 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 480 -60 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 580 -60 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 680 -60 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 780 -60 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 880 -60 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 980 -60 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1080 -60 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1180 -60 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1280 -60 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1380 -60 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1480 -60 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1580 -60 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1680 -60 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1780 -60 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 1880 -60 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rhigh.sym} -140 -90 0 0 {name=RSH w=0.5u l=67u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1980 40 0 0 {name=RE w=2u l=6.68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -420 0 0 {name=MPN l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -60 0 0 {name=MND l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -60 0 0 {name=MNS l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2420 -230 0 0 {name=RST w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 -60 0 0 {name=MNI l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -420 0 0 {name=MPR l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} -400 -200 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} -380 -110 0 0 {name=RRE w=2u l=2.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -380 -20 0 0 {name=RRT w=1.25u l=4.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} -500 40 0 0 {name=RBL w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -620 40 0 0 {name=CCB model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3700 40 0 0 {name=RTAIL w=20u l=4.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3420 -430 0 0 {name=RLT w=1u l=17.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 3420 -240 0 0 {name=RLB w=1u l=8.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 3400 -150 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 3400 -30 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 -60 0 0 {name=MNL l=2u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 -60 0 0 {name=MNK l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3200 40 0 0 {name=RK w=1u l=34.55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 3560 40 0 0 {name=CLO model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_wire.sym} 240 -360 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_wire.sym} 20 -330 0 0 {name=l2 sig_type=std_logic lab=ra}
C {lab_wire.sym} 20 -240 0 0 {name=l3 sig_type=std_logic lab=sa}
C {lab_wire.sym} 280 -240 0 0 {name=l4 sig_type=std_logic lab=sb}
C {lab_wire.sym} 280 -160 0 0 {name=l5 sig_type=std_logic lab=cb}
C {lab_wire.sym} -20 -120 0 0 {name=l6 sig_type=std_logic lab=bl}
C {lab_wire.sym} 1980 10 0 0 {name=l7 sig_type=std_logic lab=eb}
C {lab_wire.sym} 2160 -120 0 0 {name=l8 sig_type=std_logic lab=nd}
C {lab_wire.sym} 2420 -160 0 0 {name=l9 sig_type=std_logic lab=st}
C {lab_wire.sym} -380 -140 0 0 {name=l10 sig_type=std_logic lab=rr}
C {lab_wire.sym} -380 -50 0 0 {name=l11 sig_type=std_logic lab=rt}
C {lab_wire.sym} 3420 -195 0 0 {name=l12 sig_type=std_logic lab=ld}
C {lab_wire.sym} 3420 -75 0 0 {name=l13 sig_type=std_logic lab=lm}
C {lab_wire.sym} 3200 10 0 0 {name=l14 sig_type=std_logic lab=lk}
