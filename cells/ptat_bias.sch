v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MPI 1.27 mA for Qref and RIB
Vdsat 0.35 V at ss_hot} -590 -260 0 0 0.2 0.2 {}
T {MPB mirror diode, xN side, 60 uA
MPA x1 side, long l for matching} 400 -470 0 0 0.2 0.2 {}
T {RSA matches the x1 drain to the xN side
units interleaved with RSB} -330 -270 0 0 0.2 0.2 {}
T {RSB 6.6 kohm in two units keeps
Vce of the xN side under 1.5 V
at ff, wcs} 400 -300 0 0 0.2 0.2 {}
T {RSH 200 kohm
leakage cannot start the cell} -300 120 0 0 0.2 0.2 {}
T {QA x1 side, two instances} -20 120 0 0 0.2 0.2 {}
T {QB xN side, sixteen instances, N = 8} 360 120 0 0 0.2 0.2 {}
T {RE sets I = Vt ln 8 / RE
60 uA at 27 C} 1900 120 0 0 0.2 0.2 {}
T {MPN feeds the sink diode} 2220 -300 0 0 0.2 0.2 {}
T {MND sink diode} 2100 120 0 0 0.2 0.2 {}
T {MPS weak pull-up, a few uA
st up within 0.1 us} 2470 -210 0 0 0.2 0.2 {}
T {MNS holds start-up off when running
2 x MND against MPS's few uA at ff_cold} 2360 120 0 0 0.2 0.2 {}
T {MNI start-up injector
pulls MPI's gate down fast} 2620 120 0 0 0.2 0.2 {}
T {MNC vcas sink
about 60 uA PTAT} 2880 120 0 0 0.2 0.2 {}
T {MNK in the dead state pulls vcas
low, so Q1 sees under 1.6 V} 3140 120 0 0 0.2 0.2 {}
T {RC 2.8 kohm, vcas
0.20 V under vl at 27 C} 3440 -270 0 0 0.2 0.2 {}
N -600 -500 -380 -500 {lab=vcc}
N -380 -500 -350 -500 {lab=vcc}
N -350 -500 20 -500 {lab=vcc}
N 20 -500 50 -500 {lab=vcc}
N 50 -500 280 -500 {lab=vcc}
N 280 -500 310 -500 {lab=vcc}
N 310 -500 2160 -500 {lab=vcc}
N 2160 -500 2190 -500 {lab=vcc}
N 2190 -500 2420 -500 {lab=vcc}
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
N 2420 -290 2420 -320 {lab=vcc}
N 2420 -320 2420 -500 {lab=vcc}
N 2420 -260 2450 -260 {lab=vcc}
N 2450 -260 2450 -320 {lab=vcc}
N 2450 -320 2420 -320 {lab=vcc}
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
N -380 -390 -380 -300 {lab=iref}
N -600 -300 -380 -300 {lab=iref}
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
N 2340 -260 2380 -260 {lab=vss}
N 2420 -230 2420 -160 {lab=st}
N 2420 -160 2420 -90 {lab=st}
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
N 2940 -90 2940 -300 {lab=vcas}
N 2940 -30 2940 100 {lab=vss}
N 2940 -60 3040 -60 {lab=vss}
N 3040 -60 3040 100 {lab=vss}
N 3200 -90 3200 -300 {lab=vcas}
N 3200 -30 3200 100 {lab=vss}
N 3200 -60 3300 -60 {lab=vss}
N 3300 -60 3300 100 {lab=vss}
N 2940 -300 3200 -300 {lab=vcas}
N 3200 -300 3420 -300 {lab=vcas}
N 3420 -300 3600 -300 {lab=vcas}
N 3420 -320 3420 -300 {lab=vcas}
N 3420 -380 3420 -420 {lab=vl}
N 3420 -420 3600 -420 {lab=vl}
N -600 100 -140 100 {lab=vss}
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
C {iopin.sym} -600 -300 0 1 {name=p1 lab=iref}
C {iopin.sym} 3600 -300 0 0 {name=p2 lab=vcas}
C {iopin.sym} 3600 -420 0 0 {name=p3 lab=vl}
C {iopin.sym} -600 -500 0 1 {name=p4 lab=vcc}
C {iopin.sym} -600 100 0 1 {name=p5 lab=vss}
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
C {sg13g2_pr/sg13_hv_pmos.sym} -400 -420 0 0 {name=MPI l=2u w=1280u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 -420 0 0 {name=MPN l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 -60 0 0 {name=MND l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2920 -60 0 0 {name=MNC l=2u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 3420 -350 0 0 {name=RC w=1u l=10.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -60 0 0 {name=MNS l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -260 0 0 {name=MPS l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2660 -60 0 0 {name=MNI l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 -60 0 0 {name=MNK l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2340 -260 0 0 {name=l1 sig_type=std_logic lab=vss}
C {lab_wire.sym} 240 -360 0 0 {name=l2 sig_type=std_logic lab=pg}
C {lab_wire.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=ra}
C {lab_wire.sym} 20 -240 0 0 {name=l4 sig_type=std_logic lab=sa}
C {lab_wire.sym} 280 -240 0 0 {name=l5 sig_type=std_logic lab=sb}
C {lab_wire.sym} 280 -160 0 0 {name=l6 sig_type=std_logic lab=cb}
C {lab_wire.sym} -20 -120 0 0 {name=l7 sig_type=std_logic lab=bl}
C {lab_wire.sym} 1980 10 0 0 {name=l8 sig_type=std_logic lab=eb}
C {lab_wire.sym} 2160 -120 0 0 {name=l9 sig_type=std_logic lab=nd}
C {lab_wire.sym} 2420 -160 0 0 {name=l10 sig_type=std_logic lab=st}
