.subckt mixer_bias tap v_cb lo_cm vcc vss
XMPB pg pg vcc vcc sg13_hv_pmos w=60u l=2u ng=6 m=1
XMPA ra pg vcc vcc sg13_hv_pmos w=60u l=2u ng=6 m=1
XRSB1 pg sb vss rppd w=1u l=12.5u m=1 b=0
XRSB2 sb cb vss rppd w=1u l=12.5u m=1 b=0
XRSA1 ra sa vss rppd w=1u l=12.5u m=1 b=0
XRSA2 sa bl vss rppd w=1u l=12.5u m=1 b=0
XQA1 bl bl vss vss npn13G2 Nx=1
XQA2 bl bl vss vss npn13G2 Nx=1
XQB1 cb bl eb vss npn13G2 Nx=1
XQB2 cb bl eb vss npn13G2 Nx=1
XQB3 cb bl eb vss npn13G2 Nx=1
XQB4 cb bl eb vss npn13G2 Nx=1
XQB5 cb bl eb vss npn13G2 Nx=1
XQB6 cb bl eb vss npn13G2 Nx=1
XQB7 cb bl eb vss npn13G2 Nx=1
XQB8 cb bl eb vss npn13G2 Nx=1
XQB9 cb bl eb vss npn13G2 Nx=1
XQB10 cb bl eb vss npn13G2 Nx=1
XQB11 cb bl eb vss npn13G2 Nx=1
XQB12 cb bl eb vss npn13G2 Nx=1
XQB13 cb bl eb vss npn13G2 Nx=1
XQB14 cb bl eb vss npn13G2 Nx=1
XQB15 cb bl eb vss npn13G2 Nx=1
XQB16 cb bl eb vss npn13G2 Nx=1
XRSH bl vss vss rhigh w=0.5u l=67u m=1 b=0
XRE eb vss vss rppd w=2u l=6.68u m=1 b=0
XMPN nd pg vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=1
XMND nd nd vss vss sg13_hv_nmos w=10u l=2u ng=2 m=1
XMNS st nd vss vss sg13_hv_nmos w=20u l=2u ng=2 m=1
XRST vcc st vss rhigh w=0.5u l=200u m=1 b=0
XMNI pg st vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMPR v_cb pg vcc vcc sg13_hv_pmos w=160u l=2u ng=16 m=1
XQR v_cb v_cb rr vss npn13G2 Nx=1
XRRE rr rt vss rppd w=2u l=2.38u m=1 b=0
XRRT rt vss vss rppd w=1.25u l=4.56u m=1 b=0
XRBL v_cb vss vss rhigh w=0.5u l=73.5u m=1 b=0
XCCB v_cb vss cap_cmim w=50u l=50u m=1
XRTAIL tap vss vss rppd w=20u l=4.54u m=1 b=0
XRLT vcc lo_cm vss rppd w=1u l=17.2u m=1 b=0
XRLB lo_cm ld vss rppd w=1u l=8.6u m=1 b=0
XQL1 ld ld lm vss npn13G2 Nx=1
XQL2 lm lm vss vss npn13G2 Nx=1
XMNL lo_cm nd vss vss sg13_hv_nmos w=50u l=2u ng=10 m=1
XMNK lo_cm st lk vss sg13_hv_nmos w=6u l=1u ng=1 m=1
XRK lk vss vss rppd w=1u l=34.55u m=1 b=0
XCLO lo_cm vss cap_cmim w=50u l=50u m=1
.ends
