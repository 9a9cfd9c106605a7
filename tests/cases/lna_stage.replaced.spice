.subckt lna_stage rfin lb1 b1 e1 c2 vl rfout vcas vcc vss
XQ1a c1 b1 e1 vss npn13G2 Nx=5
XQ1b c1 b1 e1 vss npn13G2 Nx=5
XQ1c c1 b1 e1 vss npn13G2 Nx=5
XQ1d c1 b1 e1 vss npn13G2 Nx=5
XQdummy1 vss vss vss vss npn13G2 Nx=5
XQdummy2 vss vss vss vss npn13G2 Nx=5
XQ2a c2 vcas c1 vss npn13G2 Nx=5
XQ2b c2 vcas c1 vss npn13G2 Nx=5
XCin rfin lb1 cap_cmim w=50.0e-6 l=50.0e-6 m=1
XCbe b1 e1 cap_cmim w=9.5e-6 l=9.5e-6 m=1
XCout c2 rfout cap_cmim w=40.0e-6 l=40.0e-6 m=1
XCcas vcas vss cap_cmim w=50.0e-6 l=50.0e-6 m=1
XRL vl c2 vss rppd w=10.0e-6 l=2.8e-6 m=1 b=0
XRD vcc vl vss rppd w=20.0e-6 l=4.6e-6 m=1 b=0
XCD vl vss cap_cmim w=70.0e-6 l=70.0e-6 m=1
Cwire_b1 b1 vss 5f m=1
Cwire_e1 e1 vss 5f m=1
Cwire_c1 c1 vss 3f m=1
Cwire_c2 c2 vss 5f m=1
XRBC c1 vss vss rhigh w=0.5e-6 l=36.8e-6 m=1 b=0
.ends
