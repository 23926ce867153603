v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
lacmix_gm.sch   inductively degenerated NMOS transconductor pair
----------------------------------------------------------------} -560 -600 0 0 0.25 0.25 {}
T {Lg, Ls and the drain fold inductors are lumped models outside the cell.} -560 -520 0 0 0.25 0.25 {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=GP}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=GN}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=SP}
C {iopin.sym} -600 -340 0 0 {name=p4 lab=SN}
C {iopin.sym} -600 -320 0 0 {name=p5 lab=DP}
C {iopin.sym} -600 -300 0 0 {name=p6 lab=DN}
C {iopin.sym} -600 -280 0 0 {name=p7 lab=IGM}
C {iopin.sym} -600 -260 0 0 {name=p8 lab=PDX}
C {iopin.sym} -600 -240 0 0 {name=p9 lab=VSS}
T {M1  17 x 3.2 um / 0.13 um, the replica's unit finger
0.8 mA gives gm near 9 mS (gm/Id about 11), fT far above 2.45 GHz} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=54.4u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=DP}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=G1P}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=SP}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {M2  as M1, its own instance so the pair mismatches} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=54.4u ng=17 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=DN}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=G1N}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=SN}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {CBP  2.0 pF DC block, about twice Ct, absorbed in the Lg resonance
small enough for IGM to charge the gate in the 0.2 us wake-up} -460 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 -200 0 0 {name=CBP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -230 0 0 {name=l9 lab=G1P}
C {lab_pin.sym} -500 -170 0 0 {name=l10 lab=GP}
T {CBN  as CBP} -460 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 0 0 0 {name=CBN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 -30 0 0 {name=l11 lab=G1N}
C {lab_pin.sym} -500 30 0 0 {name=l12 lab=GN}
T {CXP  1.1 pF across gate and source makes Ct about 1.15 pF
Q_in near 1.1 with Ls = 4.8 nH and Lg + Ls = 6.5 nH} -460 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 200 0 0 {name=CXP model=cap_cmim w=27.1e-6 l=27.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 170 0 0 {name=l13 lab=G1P}
C {lab_pin.sym} -500 230 0 0 {name=l14 lab=SP}
T {CXN  as CXP} -460 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -500 400 0 0 {name=CXN model=cap_cmim w=27.1e-6 l=27.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -500 370 0 0 {name=l15 lab=G1N}
C {lab_pin.sym} -500 430 0 0 {name=l16 lab=SN}
T {RGP  2.0 kohm gate feed, taking about 2 % of the input power
its 6 ns time constant is short beside the IGM charge time} 40 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=RGP w=0.5e-6 l=142e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 0 {name=l17 lab=IGM}
C {lab_pin.sym} 0 230 0 0 {name=l18 lab=G1P}
T {RGN  as RGP} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 400 0 0 {name=RGN w=0.5e-6 l=142e-6 model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 0 {name=l19 lab=IGM}
C {lab_pin.sym} 0 430 0 0 {name=l20 lab=G1N}
T {MR  four of M1's unit fingers, drawn inside the M1/M2 row, to halve the replica mismatch
IGM = 160 uA gives 0.8 mA in M1 (17:4 fingers, about 19 % more a finger from DIBL)} 540 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=MR l=0.13u w=12.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l21 lab=IGM}
C {lab_pin.sym} 480 -200 0 0 {name=l22 lab=IGM}
C {lab_pin.sym} 520 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l24 lab=VSS}
T {MPD  pulls the replica gate to VSS in power-down
small, so its off leakage takes nothing from the 160 uA} 540 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MPD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l25 lab=IGM}
C {lab_pin.sym} 480 0 0 0 {name=l26 lab=PDX}
C {lab_pin.sym} 520 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 520 0 0 1 {name=l28 lab=VSS}
