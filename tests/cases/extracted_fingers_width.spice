* ---------------------------------------------------------------------------
* extracted_fingers_width.spice: parallel fingers of unequal width
* ---------------------------------------------------------------------------
* M1's three fingers stand between d and s; X2 is 3 um wide, not 2 um.
.subckt cell d g s VSS
X0 d g s VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0
X1 s g d VSS sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 d g s VSS sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=3u l=0.13u pre_layout=0
C0 d VSS 1.5f
.ends
