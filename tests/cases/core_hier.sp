* a small core with the bias's topology, for the netlist search
.subckt stage b1 e1 c2 vl vcas vcc vss
XQ1a c1 b1 e1 vss npn13G2 Nx=5
XQ1b c1 b1 e1 vss npn13G2 Nx=5
XQ2 c2 vcas c1 vss npn13G2 Nx=5
XRD vcc vl vss rppd w=20u l=4.6u m=1 b=0
Cwire_b1 b1 vss 5f m=1
.ends

.subckt bias iref vcas vl vcc vss
XMPB pg pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1
XMPA ra pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1
XRSA ra bl vss rppd w=1u
+ l=22u m=1 b=0
XQA bl bl vss vss npn13G2 Nx=1
XRSB pg cb vss rppd w=1u l=22u m=1 b=0
XQB cb bl eb vss npn13G2 Nx=1
XMPI iref pg vcc vcc sg13_hv_pmos w=850u l=2u ng=85 m=1
XMPN nd pg vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=1
XMND nd nd vss vss sg13_hv_nmos w=10u l=2u ng=2 m=1
XMNC vcas nd vss vss sg13_hv_nmos w=40u l=2u ng=8 m=1
XRC vl vcas vss rppd w=1u l=10.5u m=1 b=0
* start-up: detector, pull-up, injector
XMNS st nd vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
XMPS st vss vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMNI pg st vss vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1
.ends

.subckt mirror iref b1 vcc vss
XQR1 qc qb vss vss npn13G2 Nx=1
XRLS iref qc vss rppd w=4u l=5.5u m=1 b=0
XQH hc iref he vss npn13G2 Nx=1
XRHC vcc hc vss rppd w=1u l=56u m=1 b=0
XRB he qb vss rhigh w=1u l=1.4u m=1 b=0
XRK he b1 vss rhigh w=1u l=1.4u m=1 b=0
.ends

.subckt lna_core b1 e1 c2 vl vcc vss
Xstage b1 e1 c2 vl vcas vcc vss stage
Xbias iref vcas vl vcc vss bias
Xmirror iref b1 vcc vss mirror
.ends lna_core
