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
T {lacmix_ota: single-stage PMOS-input current-mirror (symmetrical) OTA. CMS up -> less current in M1 (D1) and more in M2 (D2) -> MN3 sinks less, MP6 sources more -> VG up -> switch current down -> IF common mode down.} -600 -700 0 0 0 0.2 0.2 {}
T {Currents at balance, per uA of IOTA: 1 (MPB) + 1 (tail) + 3 (MN4/MP5) + 3 (MP6/MN3) = 8; IOTA is 3.9 uA from the bias, about 31 uA in all. Output range estimated (not simulated) from about 0.15 V (MN3 Vds,sat) to VDD - 0.15 V (MP6).} -600 -680 0 0 0 0.2 0.2 {}
T {MPB: diode taking IOTA (3.9 uA) from the bias: 4 um / 1 um, L = 1 um for mirror accuracy, Vsg near 0.5 V} 80 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPB l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=IOTA}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IOTA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {MPT: tail 1:1 with MPB: at 0.9 V ss_cold its Vsd is about 0.27 V (TAIL near 0.63 V with the gates at 0.15 V)} 580 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MPT l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} 520 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l7 lab=IOTA}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=VDD}
T {M1: input on CMS: 40 um / 0.5 um at 2 uA, weak inversion (gm/Id near 25): highest gm for the current and a low Vsg, so the tail keeps headroom with the gates near 0.15 V; body on VDD} 80 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M1 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l9 lab=D1}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=CMS}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=VDD}
T {M2: input on VREF, matched to M1} 580 380 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=M2 l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l13 lab=D2}
C {lab_pin.sym} 520 370 0 1 {name=l14 lab=TAIL}
C {lab_pin.sym} 480 400 0 0 {name=l15 lab=VREF}
C {lab_pin.sym} 520 400 0 1 {name=l16 lab=VDD}
T {MN1: diode load of M1: 2 um / 1 um, Vgs 0.32-0.40 V, so M1's source-drain voltage is 0.22-0.25 V over the corners (1 um gave 0.09 V at 85 C, the edge of saturation)} 80 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l17 lab=D1}
C {lab_pin.sym} 20 830 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -20 800 0 0 {name=l19 lab=D1}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=VSS}
T {MN2: diode load of M2, as MN1} 580 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 800 0 0 {name=MN2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l21 lab=D2}
C {lab_pin.sym} 520 830 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 480 800 0 0 {name=l23 lab=D2}
C {lab_pin.sym} 520 800 0 1 {name=l24 lab=VSS}
T {MN3: output sink, 6:1 of MN1 (B = 6), six 1 um fingers of MN1's unit, interdigitated with it in the drawn cell (one 6 um finger ran above ratio: 95 uA in all at tt against 80 uA drawn): sinks 3 IOTA at balance and up to 6 IOTA; gm_ota = 6 gm(M1); 2 um fingers as MN1. B = 7 read 108 uA in all at tt, over the 0.1 mA budget. L = 2 um (with MN1/MN2 at 1 um / 2 um) cut its power-down leakage but lifted D1 to 0.48 V, put M1 in triode and took the loop gain below 0 dB at ff_hot} 1080 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MN3 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l25 lab=VG}
C {lab_pin.sym} 1020 830 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 980 800 0 0 {name=l27 lab=D1}
C {lab_pin.sym} 1020 800 0 1 {name=l28 lab=VSS}
T {MN4: 6:1 of MN2 into the PMOS mirror MP5/MP6, six 2 um fingers as MN3} 1580 780 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 800 0 0 {name=MN4 l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l29 lab=PM}
C {lab_pin.sym} 1520 830 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l31 lab=D2}
C {lab_pin.sym} 1520 800 0 1 {name=l32 lab=VSS}
T {MP5: diode of the output PMOS mirror at 3 IOTA: 12 um / 0.5 um keeps Vsd,sat of MP6 near 0.12 V, so the output reaches VDD - 0.15 V} 1080 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP5 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l33 lab=PM}
C {lab_pin.sym} 1020 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l35 lab=PM}
C {lab_pin.sym} 1020 0 0 1 {name=l36 lab=VDD}
T {MP6: output source, 1:1 of MP5: sources 3 IOTA at balance and up to 6 IOTA into VG} 1580 -20 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP6 l=0.5u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l37 lab=VG}
C {lab_pin.sym} 1520 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l39 lab=PM}
C {lab_pin.sym} 1520 0 0 1 {name=l40 lab=VDD}
T {MPD1: power-down: PDB low pulls the tail mirror gate to VDD, so the tail and with it every branch is off; minimum size, it only holds a node} 80 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l41 lab=IOTA}
C {lab_pin.sym} 20 1170 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l43 lab=PDB}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=VDD}
T {MPD2: power-down: PDB low pulls VG to VDD so the quad is off; 4 um slews the VG capacitance to VDD in well under 100 ns} 580 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1200 0 0 {name=MPD2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1230 0 1 {name=l45 lab=VG}
C {lab_pin.sym} 520 1170 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 480 1200 0 0 {name=l47 lab=PDB}
C {lab_pin.sym} 520 1200 0 1 {name=l48 lab=VDD}
T {MPD3: power-down: PDB low pulls the output mirror gate PM to VDD, so MP6 is fully off and leaks nothing into VG (0.27 uA of OTA leakage at ff_hot without it); minimum size} 1080 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPD3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l49 lab=PM}
C {lab_pin.sym} 1020 1170 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l51 lab=PDB}
C {lab_pin.sym} 1020 1200 0 1 {name=l52 lab=VDD}
T {CC1: CM loop compensation, half 1: 63 um x 63 um = 6.0 pF from VG to VDD (VG follows VDD through the replica). With the replica 1/gm (about 2.5 kohm), 12 pF makes the dominant pole of the CM loop and keeps the crossing in 3-10 MHz at every corner (10 pF gave 10.5 MHz at ff_cold)} 1580 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1200 0 0 {name=CC1 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l53 lab=VG}
C {lab_pin.sym} 1500 1230 0 1 {name=l54 lab=VDD}
T {CC2: CM loop compensation, half 2, as CC1} 2080 1180 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CC2 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l55 lab=VG}
C {lab_pin.sym} 2000 1230 0 1 {name=l56 lab=VDD}
