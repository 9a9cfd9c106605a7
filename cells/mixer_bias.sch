v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/mixer_bias_cell.py from its device list; edit that script} -400 -160 0 0 0.2 0.2 {}
T {MOS junction areas: as=ad=0 lets the sg13_hv model compute them from w and ng} -400 -120 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=tap}
C {iopin.sym} -400 40 0 0 {name=p2 lab=v_cb}
C {iopin.sym} -400 80 0 0 {name=p3 lab=lo_cm}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vcc}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vcc}
T {mirror diode on the xN side, 60 uA} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPA l=2u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=ra}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=pg}
C {lab_pin.sym} 320 -30 0 0 {name=l7 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vcc}
T {x1 side, long l for matching} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RSB1 w=1u l=12.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=sb}
T {6.6 kohm in two units keeps Vce of xN under 1.5 V at ff_cold} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RSB2 w=1u l=12.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=sb}
C {lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=cb}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RSA1 w=1u l=12.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=ra}
C {lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=sa}
T {matches the x1 drain to the xN side, units interleaved with RSB} 1140 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RSA2 w=1u l=12.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1500 30 0 0 {name=l16 sig_type=std_logic lab=bl}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l17 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1780 0 0 1 {name=l18 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1820 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {x1 side, two instances} 1740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l21 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2080 0 0 1 {name=l22 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2120 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l25 sig_type=std_logic lab=cb}
C {lab_pin.sym} -20 260 0 1 {name=l26 sig_type=std_logic lab=bl}
C {lab_pin.sym} 20 290 0 0 {name=l27 sig_type=std_logic lab=eb}
C {lab_pin.sym} 20 260 0 0 {name=l28 sig_type=std_logic lab=vss}
T {xN side, sixteen instances, N = 8} -60 320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 260 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 230 0 0 {name=l29 sig_type=std_logic lab=cb}
C {lab_pin.sym} 280 260 0 1 {name=l30 sig_type=std_logic lab=bl}
C {lab_pin.sym} 320 290 0 0 {name=l31 sig_type=std_logic lab=eb}
C {lab_pin.sym} 320 260 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 230 0 0 {name=l33 sig_type=std_logic lab=cb}
C {lab_pin.sym} 580 260 0 1 {name=l34 sig_type=std_logic lab=bl}
C {lab_pin.sym} 620 290 0 0 {name=l35 sig_type=std_logic lab=eb}
C {lab_pin.sym} 620 260 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 230 0 0 {name=l37 sig_type=std_logic lab=cb}
C {lab_pin.sym} 880 260 0 1 {name=l38 sig_type=std_logic lab=bl}
C {lab_pin.sym} 920 290 0 0 {name=l39 sig_type=std_logic lab=eb}
C {lab_pin.sym} 920 260 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=QB5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 230 0 0 {name=l41 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1180 260 0 1 {name=l42 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1220 290 0 0 {name=l43 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1220 260 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 260 0 0 {name=QB6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 230 0 0 {name=l45 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1480 260 0 1 {name=l46 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1520 290 0 0 {name=l47 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1520 260 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 260 0 0 {name=QB7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 230 0 0 {name=l49 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1780 260 0 1 {name=l50 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1820 290 0 0 {name=l51 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1820 260 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 260 0 0 {name=QB8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 230 0 0 {name=l53 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2080 260 0 1 {name=l54 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2120 290 0 0 {name=l55 sig_type=std_logic lab=eb}
C {lab_pin.sym} 2120 260 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 520 0 0 {name=QB9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 490 0 0 {name=l57 sig_type=std_logic lab=cb}
C {lab_pin.sym} -20 520 0 1 {name=l58 sig_type=std_logic lab=bl}
C {lab_pin.sym} 20 550 0 0 {name=l59 sig_type=std_logic lab=eb}
C {lab_pin.sym} 20 520 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 520 0 0 {name=QB10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 490 0 0 {name=l61 sig_type=std_logic lab=cb}
C {lab_pin.sym} 280 520 0 1 {name=l62 sig_type=std_logic lab=bl}
C {lab_pin.sym} 320 550 0 0 {name=l63 sig_type=std_logic lab=eb}
C {lab_pin.sym} 320 520 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 520 0 0 {name=QB11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 490 0 0 {name=l65 sig_type=std_logic lab=cb}
C {lab_pin.sym} 580 520 0 1 {name=l66 sig_type=std_logic lab=bl}
C {lab_pin.sym} 620 550 0 0 {name=l67 sig_type=std_logic lab=eb}
C {lab_pin.sym} 620 520 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 520 0 0 {name=QB12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 490 0 0 {name=l69 sig_type=std_logic lab=cb}
C {lab_pin.sym} 880 520 0 1 {name=l70 sig_type=std_logic lab=bl}
C {lab_pin.sym} 920 550 0 0 {name=l71 sig_type=std_logic lab=eb}
C {lab_pin.sym} 920 520 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 520 0 0 {name=QB13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 490 0 0 {name=l73 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1180 520 0 1 {name=l74 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1220 550 0 0 {name=l75 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1220 520 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 520 0 0 {name=QB14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 490 0 0 {name=l77 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1480 520 0 1 {name=l78 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1520 550 0 0 {name=l79 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1520 520 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 520 0 0 {name=QB15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 490 0 0 {name=l81 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1780 520 0 1 {name=l82 sig_type=std_logic lab=bl}
C {lab_pin.sym} 1820 550 0 0 {name=l83 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1820 520 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 520 0 0 {name=QB16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 490 0 0 {name=l85 sig_type=std_logic lab=cb}
C {lab_pin.sym} 2080 520 0 1 {name=l86 sig_type=std_logic lab=bl}
C {lab_pin.sym} 2120 550 0 0 {name=l87 sig_type=std_logic lab=eb}
C {lab_pin.sym} 2120 520 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=RSH w=0.5u l=67u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l89 sig_type=std_logic lab=bl}
C {lab_pin.sym} 0 810 0 0 {name=l90 sig_type=std_logic lab=vss}
T {200 kohm: leakage cannot start the cell} -60 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 780 0 0 {name=RE w=2u l=6.68u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 750 0 0 {name=l91 sig_type=std_logic lab=eb}
C {lab_pin.sym} 300 810 0 0 {name=l92 sig_type=std_logic lab=vss}
T {I = Vt ln 8 / RE, 60 uA at 27 C} 240 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 780 0 0 {name=MPN l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 810 0 0 {name=l93 sig_type=std_logic lab=nd}
C {lab_pin.sym} 580 780 0 1 {name=l94 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 750 0 0 {name=l95 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 620 780 0 0 {name=l96 sig_type=std_logic lab=vcc}
T {MPB / 6, 10 uA into the sink diode} 540 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 780 0 0 {name=MND l=2u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 750 0 0 {name=l97 sig_type=std_logic lab=nd}
C {lab_pin.sym} 880 780 0 1 {name=l98 sig_type=std_logic lab=nd}
C {lab_pin.sym} 920 810 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 780 0 0 {name=l100 sig_type=std_logic lab=vss}
T {sink diode for MNL and the detector} 840 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 780 0 0 {name=MNS l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 750 0 0 {name=l101 sig_type=std_logic lab=st}
C {lab_pin.sym} 1180 780 0 1 {name=l102 sig_type=std_logic lab=nd}
C {lab_pin.sym} 1220 810 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 780 0 0 {name=l104 sig_type=std_logic lab=vss}
T {detector, twice MND: holds st low against RST at ff_cold} 1140 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1500 780 0 0 {name=RST w=0.5u l=200u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 750 0 0 {name=l105 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1500 810 0 0 {name=l106 sig_type=std_logic lab=st}
T {540 kohm pull-up: a resistor, not a current source, so st settles on a slow ramp} 1440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 780 0 0 {name=MNI l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 750 0 0 {name=l107 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1780 780 0 1 {name=l108 sig_type=std_logic lab=st}
C {lab_pin.sym} 1820 810 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 780 0 0 {name=l110 sig_type=std_logic lab=vss}
T {injector, pulls the mirror gate down while the cell is dead} 1740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 780 0 0 {name=MPR l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l111 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 2080 780 0 1 {name=l112 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2120 750 0 0 {name=l113 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 780 0 0 {name=l114 sig_type=std_logic lab=vcc}
T {MPB x 8/3: 0.15 mA into QR once the CB bases and RBL have taken theirs} 2040 840 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 1040 0 0 {name=QR model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1010 0 0 {name=l115 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} -20 1040 0 1 {name=l116 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 20 1070 0 0 {name=l117 sig_type=std_logic lab=rr}
C {lab_pin.sym} 20 1040 0 0 {name=l118 sig_type=std_logic lab=vss}
T {replica of one CB device at 0.15 mA} -60 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 1040 0 0 {name=RRE w=2u l=2.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1010 0 0 {name=l119 sig_type=std_logic lab=rr}
C {lab_pin.sym} 300 1070 0 0 {name=l120 sig_type=std_logic lab=rt}
T {R_E x 4 (w / 4, same l), 344 ohm} 240 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 1040 0 0 {name=RRT w=1.25u l=4.56u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1010 0 0 {name=l121 sig_type=std_logic lab=rt}
C {lab_pin.sym} 600 1070 0 0 {name=l122 sig_type=std_logic lab=vss}
T {RTAIL x 16 (w / 16, same l), 1 kohm} 540 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 900 1040 0 0 {name=RBL w=0.5u l=73.5u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1010 0 0 {name=l123 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 900 1070 0 0 {name=l124 sig_type=std_logic lab=vss}
T {200 kohm: v_cb's DC path to vss when the bias is dead} 840 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1040 0 0 {name=CCB model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1010 0 0 {name=l125 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 1200 1070 0 0 {name=l126 sig_type=std_logic lab=vss}
T {3.75 pF, the CB bases' RF ground} 1140 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 1040 0 0 {name=RTAIL w=20u l=4.54u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1010 0 0 {name=l127 sig_type=std_logic lab=tap}
C {lab_pin.sym} 1500 1070 0 0 {name=l128 sig_type=std_logic lab=vss}
T {62.5 ohm: 0.15 V at the four branches' 2.4 mA, 27 C} 1440 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 1040 0 0 {name=RLT w=1u l=17.2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1010 0 0 {name=l129 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1800 1070 0 0 {name=l130 sig_type=std_logic lab=lo_cm}
T {upper arm, 4.5 kohm: lo_cm moves 0.4 V a volt of vcc} 1740 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2100 1040 0 0 {name=RLB w=1u l=8.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 1010 0 0 {name=l131 sig_type=std_logic lab=lo_cm}
C {lab_pin.sym} 2100 1070 0 0 {name=l132 sig_type=std_logic lab=ld}
T {lower arm, 2.3 kohm} 2040 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=QL1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1270 0 0 {name=l133 sig_type=std_logic lab=ld}
C {lab_pin.sym} -20 1300 0 1 {name=l134 sig_type=std_logic lab=ld}
C {lab_pin.sym} 20 1330 0 0 {name=l135 sig_type=std_logic lab=lm}
C {lab_pin.sym} 20 1300 0 0 {name=l136 sig_type=std_logic lab=vss}
T {two diodes, the arm's CTAT end} -60 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 1300 0 0 {name=QL2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 1270 0 0 {name=l137 sig_type=std_logic lab=lm}
C {lab_pin.sym} 280 1300 0 1 {name=l138 sig_type=std_logic lab=lm}
C {lab_pin.sym} 320 1330 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 1300 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1300 0 0 {name=MNL l=2u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1270 0 0 {name=l141 sig_type=std_logic lab=lo_cm}
C {lab_pin.sym} 580 1300 0 1 {name=l142 sig_type=std_logic lab=nd}
C {lab_pin.sym} 620 1330 0 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1300 0 0 {name=l144 sig_type=std_logic lab=vss}
T {MND x 5, 50 uA PTAT: the load's drop} 540 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=MNK l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 0 {name=l145 sig_type=std_logic lab=lo_cm}
C {lab_pin.sym} 880 1300 0 1 {name=l146 sig_type=std_logic lab=st}
C {lab_pin.sym} 920 1330 0 0 {name=l147 sig_type=std_logic lab=lk}
C {lab_pin.sym} 920 1300 0 0 {name=l148 sig_type=std_logic lab=vss}
T {dead state: lo_cm down to RK, on only while st is high} 840 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1200 1300 0 0 {name=RK w=1u l=34.55u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l149 sig_type=std_logic lab=lk}
C {lab_pin.sym} 1200 1330 0 0 {name=l150 sig_type=std_logic lab=vss}
T {9 kohm: the dead lo_cm splits vcc between quad and CB, each under 1.5 V} 1140 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1300 0 0 {name=CLO model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1270 0 0 {name=l151 sig_type=std_logic lab=lo_cm}
C {lab_pin.sym} 1500 1330 0 0 {name=l152 sig_type=std_logic lab=vss}
T {3.75 pF, return of the LO terminations} 1440 1360 0 0 0.15 0.15 {}
