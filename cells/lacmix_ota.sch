v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=CMS}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=VREF}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=VG}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=IOTA}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=PDB}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=VSS}
T {----------------------------------------------------------------
lacmix_ota.sch   common-mode loop OTA, PMOS input
----------------------------------------------------------------} -600 -730 0 0 0.2 0.2 {}
T {CMS rising raises VG, which lowers the switch current and so the IF common mode.} -600 -660 0 0 0.2 0.2 {}
T {At balance, in units of IOTA  MPB 1, tail 1, MN4/MP5 3, MP6/MN3 3, about 31 uA in all
VG range 0.15 V to VDD - 0.15 V, estimated and not simulated} -600 -630 0 0 0.2 0.2 {}
T {MPB  diode for IOTA (3.9 uA), L = 1 um for mirror accuracy} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IOTA}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IOTA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPT  tail, 1:1 with MPB, about 0.27 V Vsd at 0.9 V ss_cold} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=IOTA}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {M1  40 um / 0.5 um in weak inversion (gm/Id near 25) at 2 uA
its low Vsg leaves the tail headroom with the gates near 0.15 V} 80 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=D1}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=CMS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
T {M2  input on VREF, matched to M1} 580 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 520 370 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 480 400 0 0 {name=l15 lab=VREF}
C {lab_pin.sym} 520 400 0 1 {name=l16 lab=VDD}
T {MN1  diode load of M1, 2 um / 1 um keeps M1 saturated
(Vsd 0.22-0.25 V, where 1 um gave 0.09 V at 85 C)} 80 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 20 830 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=D1}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {MN2  diode load of M2, as MN1} 580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 520 830 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l23 lab=D2}
C {lab_pin.sym} 520 800 0 1 {name=l24 lab=VSS}
T {MN3  output sink, B = 6 of MN1's fingers interdigitated with it
gm_ota = 6 gm(M1), and B = 7 overran the 0.1 mA budget} 1080 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MN3 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l25 lab=VG}
C {lab_pin.sym} 1020 830 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l27 lab=D1}
C {lab_pin.sym} 1020 800 0 1 {name=l28 lab=VSS}
T {MN4  6:1 of MN2 into MP5/MP6, fingers as MN3} 1580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MN4 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l29 lab=PM}
C {lab_pin.sym} 1520 830 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l31 lab=D2}
C {lab_pin.sym} 1520 800 0 1 {name=l32 lab=VSS}
T {MP5  output mirror diode at 3 IOTA, 12 um / 0.5 um
keeps MP6's Vsd,sat near 0.12 V, so VG reaches VDD - 0.15 V} 1080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP5 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l33 lab=PM}
C {lab_pin.sym} 1020 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l35 lab=PM}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=VDD}
T {MP6  output source, 1:1 with MP5} 1580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP6 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l37 lab=VG}
C {lab_pin.sym} 1520 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l39 lab=PM}
C {lab_pin.sym} 1520 0 0 1 {name=l40 lab=VDD}
T {MPD1  PDB low pulls the tail mirror gate to VDD, minimum size} 80 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l41 lab=IOTA}
C {lab_pin.sym} 20 1170 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l43 lab=PDB}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=VDD}
T {MPD2  PDB low pulls VG to VDD, 4 um slews VG in under 100 ns} 580 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l45 lab=VG}
C {lab_pin.sym} 520 1170 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l47 lab=PDB}
C {lab_pin.sym} 520 1200 0 1 {name=l48 lab=VDD}
T {MPD3  PDB low pulls PM to VDD, so MP6 leaks nothing into VG
(0.27 uA at ff_hot without it), minimum size} 1080 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l49 lab=PM}
C {lab_pin.sym} 1020 1170 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l51 lab=PDB}
C {lab_pin.sym} 1020 1200 0 1 {name=l52 lab=VDD}
T {CC1  half of the 12 pF compensation, VG to VDD (VG follows VDD)
sets the dominant pole, crossing 3-10 MHz at every corner} 1580 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CC1 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l53 lab=VG}
C {lab_pin.sym} 1500 1230 0 1 {name=l54 lab=VDD}
T {CC2  other half, as CC1} 2080 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CC2 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l55 lab=VG}
C {lab_pin.sym} 2000 1230 0 1 {name=l56 lab=VDD}
