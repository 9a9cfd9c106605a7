.subckt bias_mirror iref b1 vcc vss
XCC iref vss cap_cmim w=25.8u l=25.8u m=1
XRLS iref qc vss rppd w=4u l=5.5u m=1 b=0
XQR1 qc qb vss vss npn13G2 Nx=1
XQR2 qc qb vss vss npn13G2 Nx=1
XQR3 qc qb vss vss npn13G2 Nx=1
XQR4 qc qb vss vss npn13G2 Nx=1
XQDUMMY1 vss vss vss vss npn13G2 Nx=1
XQDUMMY2 vss vss vss vss npn13G2 Nx=1
XRB1 he rb1 vss rhigh w=1u l=1.4u m=1 b=0
XRB2 rb1 rb2 vss rhigh w=1u l=1.4u m=1 b=0
XRB3 rb2 rb3 vss rhigh w=1u l=1.4u m=1 b=0
XRB4 rb3 rb4 vss rhigh w=1u l=1.4u m=1 b=0
XRB5 rb4 rb5 vss rhigh w=1u l=1.4u m=1 b=0
XRB6 rb5 rb6 vss rhigh w=1u l=1.4u m=1 b=0
XRB7 rb6 rb7 vss rhigh w=1u l=1.4u m=1 b=0
XRB8 rb7 rb8 vss rhigh w=1u l=1.4u m=1 b=0
XRB9 rb8 rb9 vss rhigh w=1u l=1.4u m=1 b=0
XRB10 rb9 rb10 vss rhigh w=1u l=1.4u m=1 b=0
XRB11 rb10 rb11 vss rhigh w=1u l=1.4u m=1 b=0
XRB12 rb11 rb12 vss rhigh w=1u l=1.4u m=1 b=0
XRB13 rb12 rb13 vss rhigh w=1u l=1.4u m=1 b=0
XRB14 rb13 rb14 vss rhigh w=1u l=1.4u m=1 b=0
XRB15 rb14 rb15 vss rhigh w=1u l=1.4u m=1 b=0
XRB16 rb15 rb16 vss rhigh w=1u l=1.4u m=1 b=0
XRB17 rb16 rb17 vss rhigh w=1u l=1.4u m=1 b=0
XRB18 rb17 rb18 vss rhigh w=1u l=1.4u m=1 b=0
XRB19 rb18 rb19 vss rhigh w=1u l=1.4u m=1 b=0
XRB20 rb19 qb vss rhigh w=1u l=1.4u m=1 b=0
XCS he qb cap_cmim w=8u l=8u m=1
XQH hc iref he vss npn13G2 Nx=1
XRHC vcc hc vss rppd w=1u l=63.5u m=1 b=0
XQD vcc vcc hc vss npn13G2 Nx=1
XRBL he vss vss rhigh w=1u l=20u m=1 b=0
XRK1 he cf vss rhigh w=1u l=1.4u m=1 b=0
XRK2 cf ch2 vss rhigh w=1u l=1.4u m=1 b=0
XRK3 ch2 ch3 vss rhigh w=1u l=1.4u m=1 b=0
XRK4 ch3 b1 vss rhigh w=1u l=1.4u m=1 b=0
XCF cf vss cap_cmim w=40u l=40u m=1
XRIB iref vss vss rhigh w=0.5u l=7.4u m=1 b=0
.ends
