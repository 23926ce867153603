* a made-up flat core extraction for the tests of lacmix.breakloop and lacmix.coupling
.subckt lacmix_core VDD VDDB VSS PD GP GN SP SN DP DN SBP SBN LOP LON IFP IFN
X0 na VG VSS rsil l=71u w=0.5u
X1 nb VG VSS rsil l=71u w=0.5u
X2 VDD gp VG VDD sg13_lv_pmos w=9.4e-07 l=0.25u ng=1 m=1
X3 VG gn VDD VDD sg13_lv_pmos w=9.4e-07 l=0.25u ng=1 m=1
X4 VG PDB nvg VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
X5 VG ne nbs VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
X6 VG d1 VSS VSS sg13_lv_nmos w=1.2e-05 l=1u ng=6 m=1
X7 VG pm VDD VDD sg13_lv_pmos w=1.2e-05 l=0.5u ng=2 m=1
X8 VG PDB VDD VDD sg13_lv_pmos w=4e-06 l=0.13u ng=1 m=1
X9 VG VDD cap_cmim l=63u w=63u
X10 VG VDD cap_cmim l=63u w=63u
X11 IFP gp SBP VDD sg13_lv_pmos w=6e-05 l=0.25u ng=16 m=1
C0 VG VSS 10f
C1 DP LOP 0.5f
C2 DP LON 0.2f
C3 DN LOP 0.25f
C4 DN LON 0.5f
C5 DP LOP 0.1f
C6 SBP IFP 1f
C7 SBN IFN 1f
C8 SBP LOP 0.3f
C9 SBN LON 0.3f
C10 DP IFP 0.05f
C11 DN IFN 0.05f
C12 SBP LON 0.1f
C13 SBN LOP 0.1f
.ends lacmix_core
