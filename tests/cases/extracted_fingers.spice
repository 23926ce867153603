* An extraction written finger by finger (the form of Magic's), for lacmix.merge:
* M1's three fingers stand between d and s in both orientations; one dummy on s.
.subckt cell d g s VSS
X0 d g s VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 s g d VSS sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 d g s VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 s s s VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X4 d s cap_cmim l=10u w=10u
C0 d VSS 1.5f
.ends
