* a small core with the bias's topology, for the netlist search
.subckt stage b1 e1 c2 vl vcas vcc gnd
XQ1a c1 b1 e1 gnd npn13G2 Nx=5
XQ1b c1 b1 e1 gnd npn13G2 Nx=5
XQ2 c2 vcas c1 gnd npn13G2 Nx=5
XRD vcc vl gnd rppd w=20u l=4.6u m=1 b=0
Cwire_b1 b1 gnd 5f m=1
.ends

.subckt bias iref vcas vl vcc gnd
XMPB pg pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1
XMPA ra pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1
XRSA ra bl gnd rppd w=1u
+ l=22u m=1 b=0
XQA bl bl gnd gnd npn13G2 Nx=1
XRSB pg cb gnd rppd w=1u l=22u m=1 b=0
XQB cb bl eb gnd npn13G2 Nx=1
XMPI iref pg vcc vcc sg13_hv_pmos w=850u l=2u ng=85 m=1
XMPN nd pg vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=1
XMND nd nd gnd gnd sg13_hv_nmos w=10u l=2u ng=2 m=1
XMNC vcas nd gnd gnd sg13_hv_nmos w=40u l=2u ng=8 m=1
XRC vl vcas gnd rppd w=1u l=10.5u m=1 b=0
* start-up: detector, pull-up, injector
XMNS st nd gnd gnd sg13_hv_nmos w=5u l=2u ng=1 m=1
XMPS st gnd vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMNI pg st gnd gnd sg13_hv_nmos w=0.5u l=4u ng=1 m=1
.ends

.subckt mirror iref b1 vcc gnd
XQR1 qc qb gnd gnd npn13G2 Nx=1
XRLS iref qc gnd rppd w=4u l=5.5u m=1 b=0
XQH hc iref he gnd npn13G2 Nx=1
XRHC vcc hc gnd rppd w=1u l=56u m=1 b=0
XRB he qb gnd rhigh w=1u l=1.4u m=1 b=0
XRK he b1 gnd rhigh w=1u l=1.4u m=1 b=0
.ends

.subckt lna_core b1 e1 c2 vl vcc gnd
Xstage b1 e1 c2 vl vcas vcc gnd stage
Xbias iref vcas vl vcc gnd bias
Xmirror iref b1 vcc gnd mirror
.ends lna_core
