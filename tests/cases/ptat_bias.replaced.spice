.subckt ptat_bias iref vcas vl vcc vss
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
XMPI iref pg vcc vcc sg13_hv_pmos w=1280u l=2u ng=64 m=1
XMPN nd pg vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=1
XMND nd nd vss vss sg13_hv_nmos w=10u l=2u ng=2 m=1
XMNC vcas nd vss vss sg13_hv_nmos w=40u l=2u ng=8 m=1
XRC vl vcas vss rppd w=1u l=10.5u m=1 b=0
XMNS st nd vss vss sg13_hv_nmos w=20u l=2u ng=2 m=1
XMPS st vss vcc vcc sg13_hv_pmos w=0.3u l=10u ng=1 m=1
XMNI pg st vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
XMNK vcas st vss vss sg13_hv_nmos w=2u l=1u ng=1 m=1
.ends
