v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {CC 1 pF helper loop compensation
RIB 20 kohm outweighs Qref's thermal gout when hot
RLS 375 ohm level shift keeps Vce of Qref under 1.5 V} -740 -340 0 0 0.3 0.3 {}
T {QR1 to QR4 are Qref, four units, Q1 / 5
QDUMMY1 and QDUMMY2 end the row, held off with every pin on vss} -330 0 0 0 0.3 0.3 {}
T {QH beta helper
RHC 17 kohm feeds the helper collector when cold
QD clamps that drop to one Vbe when hot} 580 -500 0 0 0.3 0.3 {}
T {RB1 to RB20 Qref base string, 5 x the choke in the same 1u x 1.4u units
CS 0.1 pF across the base string for phase margin} 400 -250 0 0 0.3 0.3 {}
T {RBL 28 kohm bleed, Q1's base path when dead
RK1 to RK4 choke, R1 one unit, then CF, then R2 three units
CF RF bypass outside the helper loop} 1100 -250 0 0 0.3 0.3 {}
N -760 -560 300 -560 {lab=vcc}
N 300 -560 480 -560 {lab=vcc}
N 300 -560 300 -430 {lab=vcc}
N 480 -560 480 -500 {lab=vcc}
N 480 -500 480 -450 {lab=vcc}
N 440 -500 480 -500 {lab=vcc}
N 440 -500 440 -420 {lab=vcc}
N 300 -370 300 -300 {lab=hc}
N 300 -300 300 -230 {lab=hc}
N 300 -300 390 -300 {lab=hc}
N 390 -300 480 -300 {lab=hc}
N 480 -300 480 -390 {lab=hc}
N 480 -420 520 -420 {lab=vss}
N 300 -200 340 -200 {lab=vss}
N -760 -200 -640 -200 {lab=iref}
N -640 -200 -540 -200 {lab=iref}
N -540 -200 -400 -200 {lab=iref}
N -400 -200 260 -200 {lab=iref}
N -640 -200 -640 -140 {lab=iref}
N -540 -200 -540 -140 {lab=iref}
N -400 -200 -400 -70 {lab=iref}
N -640 -80 -640 360 {lab=vss}
N -540 -80 -540 360 {lab=vss}
N -400 -10 -400 120 {lab=qc}
N -400 120 -300 120 {lab=qc}
N -300 120 -200 120 {lab=qc}
N -200 120 -80 120 {lab=qc}
N -80 120 40 120 {lab=qc}
N 40 120 160 120 {lab=qc}
N -200 120 -200 190 {lab=qc}
N -80 120 -80 190 {lab=qc}
N 40 120 40 190 {lab=qc}
N 160 120 160 190 {lab=qc}
N -240 220 -240 160 {lab=qb}
N -120 220 -120 160 {lab=qb}
N 0 220 0 160 {lab=qb}
N 120 220 120 160 {lab=qb}
N -240 160 -120 160 {lab=qb}
N -120 160 0 160 {lab=qb}
N 0 160 120 160 {lab=qb}
N 120 160 330 160 {lab=qb}
N 330 160 380 160 {lab=qb}
N 380 60 380 160 {lab=qb}
N 380 160 380 300 {lab=qb}
N 380 300 1000 300 {lab=qb}
N 1000 300 1000 230 {lab=qb}
N -200 250 -200 360 {lab=vss}
N -200 220 -160 220 {lab=vss}
N -160 220 -160 360 {lab=vss}
N -80 250 -80 360 {lab=vss}
N -80 220 -40 220 {lab=vss}
N -40 220 -40 360 {lab=vss}
N 40 250 40 360 {lab=vss}
N 40 220 80 220 {lab=vss}
N 80 220 80 360 {lab=vss}
N 160 250 160 360 {lab=vss}
N 160 220 200 220 {lab=vss}
N 200 220 200 360 {lab=vss}
N -340 190 -340 220 {lab=vss}
N -340 220 -340 250 {lab=vss}
N -340 250 -340 360 {lab=vss}
N -380 220 -380 360 {lab=vss}
N 280 190 280 220 {lab=vss}
N 280 220 280 250 {lab=vss}
N 280 250 280 360 {lab=vss}
N 240 220 240 360 {lab=vss}
N -760 360 -640 360 {lab=vss}
N -640 360 -540 360 {lab=vss}
N -540 360 -380 360 {lab=vss}
N -380 360 -340 360 {lab=vss}
N -340 360 -200 360 {lab=vss}
N -200 360 -160 360 {lab=vss}
N -160 360 -80 360 {lab=vss}
N -80 360 -40 360 {lab=vss}
N -40 360 40 360 {lab=vss}
N 40 360 80 360 {lab=vss}
N 80 360 160 360 {lab=vss}
N 160 360 200 360 {lab=vss}
N 200 360 240 360 {lab=vss}
N 240 360 280 360 {lab=vss}
N 280 360 1120 360 {lab=vss}
N 1120 360 1280 360 {lab=vss}
N 300 -170 300 -130 {lab=he}
N 300 -130 380 -130 {lab=he}
N 380 -130 450 -130 {lab=he}
N 450 -130 520 -130 {lab=he}
N 520 -130 1120 -130 {lab=he}
N 1120 -130 1280 -130 {lab=he}
N 380 -130 380 0 {lab=he}
N 520 -130 520 -70 {lab=he}
N 1120 -130 1120 -70 {lab=he}
N 1120 -10 1120 360 {lab=vss}
N 1280 -130 1280 -70 {lab=he}
N 520 -10 520 0 {lab=rb1}
N 520 0 520 10 {lab=rb1}
N 520 70 520 80 {lab=rb2}
N 520 80 520 90 {lab=rb2}
N 520 150 520 160 {lab=rb3}
N 520 160 520 170 {lab=rb3}
N 520 230 520 250 {lab=rb4}
N 520 250 580 250 {lab=rb4}
N 580 250 640 250 {lab=rb4}
N 640 250 640 230 {lab=rb4}
N 640 170 640 160 {lab=rb5}
N 640 160 640 150 {lab=rb5}
N 640 90 640 80 {lab=rb6}
N 640 80 640 70 {lab=rb6}
N 640 10 640 0 {lab=rb7}
N 640 0 640 -10 {lab=rb7}
N 640 -70 640 -90 {lab=rb8}
N 640 -90 700 -90 {lab=rb8}
N 700 -90 760 -90 {lab=rb8}
N 760 -90 760 -70 {lab=rb8}
N 760 -10 760 0 {lab=rb9}
N 760 0 760 10 {lab=rb9}
N 760 70 760 80 {lab=rb10}
N 760 80 760 90 {lab=rb10}
N 760 150 760 160 {lab=rb11}
N 760 160 760 170 {lab=rb11}
N 760 230 760 250 {lab=rb12}
N 760 250 820 250 {lab=rb12}
N 820 250 880 250 {lab=rb12}
N 880 250 880 230 {lab=rb12}
N 880 170 880 160 {lab=rb13}
N 880 160 880 150 {lab=rb13}
N 880 90 880 80 {lab=rb14}
N 880 80 880 70 {lab=rb14}
N 880 10 880 0 {lab=rb15}
N 880 0 880 -10 {lab=rb15}
N 880 -70 880 -90 {lab=rb16}
N 880 -90 940 -90 {lab=rb16}
N 940 -90 1000 -90 {lab=rb16}
N 1000 -90 1000 -70 {lab=rb16}
N 1000 -10 1000 0 {lab=rb17}
N 1000 0 1000 10 {lab=rb17}
N 1000 70 1000 80 {lab=rb18}
N 1000 80 1000 90 {lab=rb18}
N 1000 150 1000 160 {lab=rb19}
N 1000 160 1000 170 {lab=rb19}
N 1280 -10 1280 10 {lab=cf}
N 1280 10 1280 30 {lab=cf}
N 1280 10 1340 10 {lab=cf}
N 1340 10 1400 10 {lab=cf}
N 1280 90 1280 360 {lab=vss}
N 1400 70 1400 80 {lab=ch2}
N 1400 80 1400 90 {lab=ch2}
N 1400 150 1400 160 {lab=ch3}
N 1400 160 1400 170 {lab=ch3}
N 1400 230 1400 260 {lab=b1}
N 1400 260 1560 260 {lab=b1}
C {iopin.sym} -760 -200 0 1 {name=p1 lab=iref}
C {iopin.sym} 1560 260 0 0 {name=p2 lab=b1}
C {iopin.sym} -760 -560 0 1 {name=p3 lab=vcc}
C {iopin.sym} -760 360 0 1 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} -640 -110 0 0 {name=CC model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} -400 -40 0 0 {name=RLS w=4u l=5.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} -220 220 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -100 220 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 20 220 0 0 {name=QR3 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 140 220 0 0 {name=QR4 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} -360 220 0 0 {name=QDUMMY1 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 260 220 0 0 {name=QDUMMY2 model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rhigh.sym} 520 -40 0 0 {name=RB1 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 40 0 0 {name=RB2 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 120 0 0 {name=RB3 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 520 200 0 0 {name=RB4 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 640 200 2 1 {name=RB5 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 640 120 2 1 {name=RB6 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 640 40 2 1 {name=RB7 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 640 -40 2 1 {name=RB8 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 760 -40 0 0 {name=RB9 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 760 40 0 0 {name=RB10 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 760 120 0 0 {name=RB11 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 760 200 0 0 {name=RB12 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 880 200 2 1 {name=RB13 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 880 120 2 1 {name=RB14 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 880 40 2 1 {name=RB15 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 880 -40 2 1 {name=RB16 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1000 -40 0 0 {name=RB17 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1000 40 0 0 {name=RB18 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1000 120 0 0 {name=RB19 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1000 200 0 0 {name=RB20 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 380 30 0 0 {name=CS model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 280 -200 0 0 {name=QH model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 300 -400 0 0 {name=RHC w=1u l=63.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 460 -420 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rhigh.sym} 1120 -40 0 0 {name=RBL w=1u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1280 -40 0 0 {name=RK1 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 40 0 0 {name=RK2 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 120 0 0 {name=RK3 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 200 0 0 {name=RK4 w=1u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1280 60 0 0 {name=CF model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -540 -110 0 0 {name=RIB w=0.5u l=7.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -420 0 1 {name=l1 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -200 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_wire.sym} 390 -300 0 0 {name=l3 sig_type=std_logic lab=hc}
C {lab_wire.sym} -300 120 0 0 {name=l4 sig_type=std_logic lab=qc}
C {lab_wire.sym} 330 160 0 0 {name=l5 sig_type=std_logic lab=qb}
C {lab_wire.sym} 450 -130 0 0 {name=l6 sig_type=std_logic lab=he}
C {lab_pin.sym} 520 0 0 0 {name=l7 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 520 80 0 0 {name=l8 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 520 160 0 0 {name=l9 sig_type=std_logic lab=rb3}
C {lab_wire.sym} 580 250 0 0 {name=l10 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 640 160 0 0 {name=l11 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 640 80 0 0 {name=l12 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 640 0 0 0 {name=l13 sig_type=std_logic lab=rb7}
C {lab_wire.sym} 700 -90 0 0 {name=l14 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 760 0 0 0 {name=l15 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 760 80 0 0 {name=l16 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 760 160 0 0 {name=l17 sig_type=std_logic lab=rb11}
C {lab_wire.sym} 820 250 0 0 {name=l18 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 880 160 0 0 {name=l19 sig_type=std_logic lab=rb13}
C {lab_pin.sym} 880 80 0 0 {name=l20 sig_type=std_logic lab=rb14}
C {lab_pin.sym} 880 0 0 0 {name=l21 sig_type=std_logic lab=rb15}
C {lab_wire.sym} 940 -90 0 0 {name=l22 sig_type=std_logic lab=rb16}
C {lab_pin.sym} 1000 0 0 0 {name=l23 sig_type=std_logic lab=rb17}
C {lab_pin.sym} 1000 80 0 0 {name=l24 sig_type=std_logic lab=rb18}
C {lab_pin.sym} 1000 160 0 0 {name=l25 sig_type=std_logic lab=rb19}
C {lab_wire.sym} 1340 10 0 0 {name=l26 sig_type=std_logic lab=cf}
C {lab_pin.sym} 1400 80 0 0 {name=l27 sig_type=std_logic lab=ch2}
C {lab_pin.sym} 1400 160 0 0 {name=l28 sig_type=std_logic lab=ch3}
