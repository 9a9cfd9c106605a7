v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {typed out by cells/bias_cells.py from its device list; edit that script} -400 -160 0 0 0.2 0.2 {}
T {MOS junction areas: as=ad=0 lets the sg13_hv model compute them from w and ng} -400 -120 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 40 0 0 {name=p2 lab=b1}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vcc}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
T {1 pF helper loop compensation} -60 60 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RLS w=4u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=qc}
T {375 ohm level shift: Vce of Qref under 1.5 V} 240 60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 0 {name=l5 sig_type=std_logic lab=qc}
C {lab_pin.sym} 580 0 0 1 {name=l6 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {Qref, four instances, Q1 / 5} 540 60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 0 {name=l9 sig_type=std_logic lab=qc}
C {lab_pin.sym} 880 0 0 1 {name=l10 sig_type=std_logic lab=qb}
C {lab_pin.sym} 920 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1220 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 sig_type=std_logic lab=qc}
C {lab_pin.sym} 1480 0 0 1 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1520 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=QDUMMY1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {end dummies of Qref's row, held off: every pin on vss} 1740 60 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2100 0 0 0 {name=QDUMMY2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 -30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 0 0 1 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 30 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=RB1 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 230 0 0 {name=l29 sig_type=std_logic lab=he}
C {lab_pin.sym} 0 290 0 0 {name=l30 sig_type=std_logic lab=rb1}
T {5 x choke, same unit segments} -60 320 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 300 260 0 0 {name=RB2 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 230 0 0 {name=l31 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 300 290 0 0 {name=l32 sig_type=std_logic lab=rb2}
C {sg13g2_pr/rhigh.sym} 600 260 0 0 {name=RB3 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 230 0 0 {name=l33 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 600 290 0 0 {name=l34 sig_type=std_logic lab=rb3}
C {sg13g2_pr/rhigh.sym} 900 260 0 0 {name=RB4 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 230 0 0 {name=l35 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 900 290 0 0 {name=l36 sig_type=std_logic lab=rb4}
C {sg13g2_pr/rhigh.sym} 1200 260 0 0 {name=RB5 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 230 0 0 {name=l37 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 1200 290 0 0 {name=l38 sig_type=std_logic lab=rb5}
C {sg13g2_pr/rhigh.sym} 1500 260 0 0 {name=RB6 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 230 0 0 {name=l39 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 1500 290 0 0 {name=l40 sig_type=std_logic lab=rb6}
C {sg13g2_pr/rhigh.sym} 1800 260 0 0 {name=RB7 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 230 0 0 {name=l41 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 1800 290 0 0 {name=l42 sig_type=std_logic lab=rb7}
C {sg13g2_pr/rhigh.sym} 2100 260 0 0 {name=RB8 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 230 0 0 {name=l43 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 2100 290 0 0 {name=l44 sig_type=std_logic lab=rb8}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=RB9 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 490 0 0 {name=l45 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 0 550 0 0 {name=l46 sig_type=std_logic lab=rb9}
C {sg13g2_pr/rhigh.sym} 300 520 0 0 {name=RB10 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 490 0 0 {name=l47 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 300 550 0 0 {name=l48 sig_type=std_logic lab=rb10}
C {sg13g2_pr/rhigh.sym} 600 520 0 0 {name=RB11 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 490 0 0 {name=l49 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 600 550 0 0 {name=l50 sig_type=std_logic lab=rb11}
C {sg13g2_pr/rhigh.sym} 900 520 0 0 {name=RB12 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 490 0 0 {name=l51 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 900 550 0 0 {name=l52 sig_type=std_logic lab=rb12}
C {sg13g2_pr/rhigh.sym} 1200 520 0 0 {name=RB13 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 490 0 0 {name=l53 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1200 550 0 0 {name=l54 sig_type=std_logic lab=rb13}
C {sg13g2_pr/rhigh.sym} 1500 520 0 0 {name=RB14 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 490 0 0 {name=l55 sig_type=std_logic lab=rb13}
C {lab_pin.sym} 1500 550 0 0 {name=l56 sig_type=std_logic lab=rb14}
C {sg13g2_pr/rhigh.sym} 1800 520 0 0 {name=RB15 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 490 0 0 {name=l57 sig_type=std_logic lab=rb14}
C {lab_pin.sym} 1800 550 0 0 {name=l58 sig_type=std_logic lab=rb15}
C {sg13g2_pr/rhigh.sym} 2100 520 0 0 {name=RB16 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 490 0 0 {name=l59 sig_type=std_logic lab=rb15}
C {lab_pin.sym} 2100 550 0 0 {name=l60 sig_type=std_logic lab=rb16}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=RB17 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 750 0 0 {name=l61 sig_type=std_logic lab=rb16}
C {lab_pin.sym} 0 810 0 0 {name=l62 sig_type=std_logic lab=rb17}
C {sg13g2_pr/rhigh.sym} 300 780 0 0 {name=RB18 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 750 0 0 {name=l63 sig_type=std_logic lab=rb17}
C {lab_pin.sym} 300 810 0 0 {name=l64 sig_type=std_logic lab=rb18}
C {sg13g2_pr/rhigh.sym} 600 780 0 0 {name=RB19 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 750 0 0 {name=l65 sig_type=std_logic lab=rb18}
C {lab_pin.sym} 600 810 0 0 {name=l66 sig_type=std_logic lab=rb19}
C {sg13g2_pr/rhigh.sym} 900 780 0 0 {name=RB20 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 750 0 0 {name=l67 sig_type=std_logic lab=rb19}
C {lab_pin.sym} 900 810 0 0 {name=l68 sig_type=std_logic lab=qb}
C {sg13g2_pr/cap_cmim.sym} 1200 780 0 0 {name=CS model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 750 0 0 {name=l69 sig_type=std_logic lab=he}
C {lab_pin.sym} 1200 810 0 0 {name=l70 sig_type=std_logic lab=qb}
T {0.1 pF across the base string for phase margin} 1140 840 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 1500 780 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 750 0 0 {name=l71 sig_type=std_logic lab=hc}
C {lab_pin.sym} 1480 780 0 1 {name=l72 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1520 810 0 0 {name=l73 sig_type=std_logic lab=he}
C {lab_pin.sym} 1520 780 0 0 {name=l74 sig_type=std_logic lab=vss}
T {beta helper} 1440 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 780 0 0 {name=RHC w=1u l=63.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 750 0 0 {name=l75 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1800 810 0 0 {name=l76 sig_type=std_logic lab=hc}
T {17 kohm feeds the helper collector when cold} 1740 840 0 0 0.15 0.15 {}
C {sg13g2_pr/npn13G2.sym} 2100 780 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 750 0 0 {name=l77 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2080 780 0 1 {name=l78 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 2120 810 0 0 {name=l79 sig_type=std_logic lab=hc}
C {lab_pin.sym} 2120 780 0 0 {name=l80 sig_type=std_logic lab=vss}
T {clamps the drop to a Vbe when hot} 2040 840 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 1040 0 0 {name=RBL w=1u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l81 sig_type=std_logic lab=he}
C {lab_pin.sym} 0 1070 0 0 {name=l82 sig_type=std_logic lab=vss}
T {28 kohm bleed: Q1's base path when dead} -60 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 300 1040 0 0 {name=RK1 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1010 0 0 {name=l83 sig_type=std_logic lab=he}
C {lab_pin.sym} 300 1070 0 0 {name=l84 sig_type=std_logic lab=cf}
T {choke: R1 one unit, R2 three} 240 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 1040 0 0 {name=RK2 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1010 0 0 {name=l85 sig_type=std_logic lab=cf}
C {lab_pin.sym} 600 1070 0 0 {name=l86 sig_type=std_logic lab=ch2}
C {sg13g2_pr/rhigh.sym} 900 1040 0 0 {name=RK3 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1010 0 0 {name=l87 sig_type=std_logic lab=ch2}
C {lab_pin.sym} 900 1070 0 0 {name=l88 sig_type=std_logic lab=ch3}
C {sg13g2_pr/rhigh.sym} 1200 1040 0 0 {name=RK4 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 1010 0 0 {name=l89 sig_type=std_logic lab=ch3}
C {lab_pin.sym} 1200 1070 0 0 {name=l90 sig_type=std_logic lab=b1}
C {sg13g2_pr/cap_cmim.sym} 1500 1040 0 0 {name=CF model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1010 0 0 {name=l91 sig_type=std_logic lab=cf}
C {lab_pin.sym} 1500 1070 0 0 {name=l92 sig_type=std_logic lab=vss}
T {RF bypass outside the helper loop} 1440 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1800 1040 0 0 {name=RIB w=0.5u l=7.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 1010 0 0 {name=l93 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1800 1070 0 0 {name=l94 sig_type=std_logic lab=vss}
T {20 kohm outweighs Qref's thermal gout when hot} 1740 1100 0 0 0.15 0.15 {}
