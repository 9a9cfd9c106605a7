v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/gilbert_cell.py from its device list; edit that script} -400 -160 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=e_p}
C {iopin.sym} -400 40 0 0 {name=p2 lab=e_n}
C {iopin.sym} -400 80 0 0 {name=p3 lab=lop}
C {iopin.sym} -400 120 0 0 {name=p4 lab=lon}
C {iopin.sym} -400 160 0 0 {name=p5 lab=bbp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=bbn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=v_cb}
C {iopin.sym} -400 280 0 0 {name=p8 lab=lo_cm}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vcc}
C {iopin.sym} -400 360 0 0 {name=p10 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=REP w=8u l=2.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=e_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=emitter_p}
T {R_E 86 ohm: sets R_in and swamps the CB area draw} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QCBP1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 0 {name=l3 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 280 0 0 1 {name=l4 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 320 30 0 0 {name=l5 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=vss}
T {four Nx=1 a branch average four draws, 0.15 mA each} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QCBP2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l7 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 580 0 0 1 {name=l8 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 620 30 0 0 {name=l9 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QCBP3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 0 {name=l11 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 880 0 0 1 {name=l12 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QCBP4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1180 0 0 1 {name=l16 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=emitter_p}
C {lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=REN w=8u l=2.38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 sig_type=std_logic lab=e_n}
C {lab_pin.sym} 1500 30 0 0 {name=l20 sig_type=std_logic lab=emitter_n}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QCBN1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 1780 0 0 1 {name=l22 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=QCBN2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l25 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 2080 0 0 1 {name=l26 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 2120 30 0 0 {name=l27 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 2120 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 260 0 0 {name=QCBN3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 230 0 0 {name=l29 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} -20 260 0 1 {name=l30 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 20 290 0 0 {name=l31 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 20 260 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 260 0 0 {name=QCBN4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 230 0 0 {name=l33 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 280 260 0 1 {name=l34 sig_type=std_logic lab=v_cb}
C {lab_pin.sym} 320 290 0 0 {name=l35 sig_type=std_logic lab=emitter_n}
C {lab_pin.sym} 320 260 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 260 0 0 {name=QSW1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 230 0 0 {name=l37 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 580 260 0 1 {name=l38 sig_type=std_logic lab=lo_base_p}
C {lab_pin.sym} 620 290 0 0 {name=l39 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 620 260 0 0 {name=l40 sig_type=std_logic lab=vss}
T {Nx=2 halves rb, whose noise the quad adds at the LO crossings} 540 320 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 900 260 0 0 {name=QSW2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 230 0 0 {name=l41 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 880 260 0 1 {name=l42 sig_type=std_logic lab=lo_base_n}
C {lab_pin.sym} 920 290 0 0 {name=l43 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 920 260 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 260 0 0 {name=QSW3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1220 230 0 0 {name=l45 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 1180 260 0 1 {name=l46 sig_type=std_logic lab=lo_base_p}
C {lab_pin.sym} 1220 290 0 0 {name=l47 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 1220 260 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 260 0 0 {name=QSW4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1520 230 0 0 {name=l49 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 1480 260 0 1 {name=l50 sig_type=std_logic lab=lo_base_n}
C {lab_pin.sym} 1520 290 0 0 {name=l51 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 1520 260 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 260 0 0 {name=CLOP model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 230 0 0 {name=l53 sig_type=std_logic lab=lop}
C {lab_pin.sym} 1800 290 0 0 {name=l54 sig_type=std_logic lab=lo_base_p}
T {2.4 pF, 11 ohm at 5.9 GHz beside the 50 ohm termination} 1740 320 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 260 0 0 {name=CLON model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l55 sig_type=std_logic lab=lon}
C {lab_pin.sym} 2100 290 0 0 {name=l56 sig_type=std_logic lab=lo_base_n}
C {sg13g2_pr/rppd.sym} 0 520 0 0 {name=RTP w=6u l=0.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l57 sig_type=std_logic lab=lo_base_p}
C {lab_pin.sym} 0 550 0 0 {name=l58 sig_type=std_logic lab=lo_cm}
T {50 ohm LO termination} -60 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 520 0 0 {name=RTN w=6u l=0.88u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 0 {name=l59 sig_type=std_logic lab=lo_base_n}
C {lab_pin.sym} 300 550 0 0 {name=l60 sig_type=std_logic lab=lo_cm}
C {sg13g2_pr/rppd.sym} 600 520 0 0 {name=RLP w=4u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 0 {name=l61 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 600 550 0 0 {name=l62 sig_type=std_logic lab=bbp}
T {R_L 750 ohm, 45 um2 for a low offset} 540 580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 520 0 0 {name=RLN w=4u l=11.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 0 {name=l63 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 900 550 0 0 {name=l64 sig_type=std_logic lab=bbn}
C {sg13g2_pr/cap_cmim.sym} 1200 520 0 0 {name=CLP model=cap_cmim w=86u l=86u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 490 0 0 {name=l65 sig_type=std_logic lab=bbp}
C {lab_pin.sym} 1200 550 0 0 {name=l66 sig_type=std_logic lab=vcc}
T {C_L 11.1 pF: 20 MHz pole with the baseband load} 1140 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1500 520 0 0 {name=CLN model=cap_cmim w=86u l=86u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 490 0 0 {name=l67 sig_type=std_logic lab=bbn}
C {lab_pin.sym} 1500 550 0 0 {name=l68 sig_type=std_logic lab=vcc}
