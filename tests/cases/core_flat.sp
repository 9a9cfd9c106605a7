* the same core as core_hier.sp, flat, nets renamed and devices renumbered as an extraction gives them
.subckt lna_core b1 e1 c2 vl vcc vss
X0 xmirror_hc iref xmirror_he vss npn13G2 Nx=1
X1 xstage_c1 b1 e1 vss npn13G2 Nx=5
X2 xstage_c1 b1 e1 vss npn13G2 Nx=5
X3 c2 vcas xstage_c1 vss npn13G2 Nx=5
X4 vcc vl vss rppd w=20u l=4.6u m=1 b=0
C0 b1 vss 5.3f
X5 xbias_pg xbias_pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1
X6 xbias_ra xbias_pg vcc vcc sg13_hv_pmos w=40u l=2u ng=4 m=1
X7 xbias_ra xbias_bl vss rppd w=1u l=22u m=1 b=0
X8 xbias_bl xbias_bl vss vss npn13G2 Nx=1
X9 xbias_pg xbias_cb vss rppd w=1u l=22u m=1 b=0
X10 xbias_cb xbias_bl xbias_eb vss npn13G2 Nx=1
X11 iref xbias_pg vcc vcc sg13_hv_pmos w=850u l=2u ng=85 m=1
X12 xbias_nd xbias_pg vcc vcc sg13_hv_pmos w=10u l=2u ng=1 m=1
X13 xbias_nd xbias_nd vss vss sg13_hv_nmos w=10u l=2u ng=2 m=1
X14 vcas xbias_nd vss vss sg13_hv_nmos w=40u l=2u ng=8 m=1
X15 vl vcas vss rppd w=1u l=10.5u m=1 b=0
X16 xbias_st xbias_nd vss vss sg13_hv_nmos w=5u l=2u ng=1 m=1
X17 xbias_st vss vcc vcc sg13_hv_pmos w=0.3u l=20u ng=1 m=1
X18 xbias_pg xbias_st vss vss sg13_hv_nmos w=0.5u l=4u ng=1 m=1
X19 xmirror_qc xmirror_qb vss vss npn13G2 Nx=1
X20 iref xmirror_qc vss rppd w=4u l=5.5u m=1 b=0
X21 vcc xmirror_hc vss rppd w=1u l=56u m=1 b=0
X22 xmirror_he xmirror_qb vss rhigh w=1u l=1.4u m=1 b=0
X23 xmirror_he b1 vss rhigh w=1u l=1.4u m=1 b=0
C1 xmirror_he vss 2.1f
.ends lna_core
