v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=DP}
C {iopin.sym} -600 -580 0 0 {name=p2 lab=DN}
C {iopin.sym} -600 -560 0 0 {name=p3 lab=SBP}
C {iopin.sym} -600 -540 0 0 {name=p4 lab=SBN}
C {iopin.sym} -600 -520 0 0 {name=p5 lab=LOP}
C {iopin.sym} -600 -500 0 0 {name=p6 lab=LON}
C {iopin.sym} -600 -480 0 0 {name=p7 lab=VG}
C {iopin.sym} -600 -460 0 0 {name=p8 lab=IFP}
C {iopin.sym} -600 -440 0 0 {name=p9 lab=IFN}
C {iopin.sym} -600 -420 0 0 {name=p10 lab=PDB}
C {iopin.sym} -600 -400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 -380 0 0 {name=p12 lab=VSS}
T {----------------------------------------------------------------
lacmix_quad.sch   folded PMOS switching quad with replica bias
----------------------------------------------------------------} -600 -730 0 0 0.2 0.2 {}
T {SBP and SBN take their DC from VDD through LFB outside the cell,
so each switch current follows its own Vsg with no tail.} -600 -660 0 0 0.2 0.2 {}
T {GP (LOP)  A SBP to IFP, C SBN to IFN
GN (LON)  B SBP to IFN, D SBN to IFP
row order  X A B D C  C D B A  A B D C  C D B A X} -600 -600 0 0 0.2 0.2 {}
T {MX1  end dummy, all terminals on VDD
so the end units see the same neighbours as inner ones} -420 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -500 0 0 0 {name=MX1 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -480 30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -480 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} -520 0 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} -480 0 0 1 {name=l4 lab=VDD}
T {MA1  switch A unit 1 (SBP to IFP, gate GP), 15 um / 0.25 um
four units carry 0.33 mA at Vsg 0.56 V (tt), L = 0.25 um keeps mismatch near 1.2 %} 80 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MA1 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=IFP}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=SBP}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=GP}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VDD}
T {MB1  switch B unit 1 (SBP to IFN, gate GN), as MA1} 580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MB1 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 30 0 1 {name=l9 lab=IFN}
C {lab_pin.sym} 520 -30 0 1 {name=l10 lab=SBP}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=GN}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=VDD}
T {MD1  switch D unit 1 (SBN to IFP, gate GN), as MA1} 1080 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MD1 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l13 lab=IFP}
C {lab_pin.sym} 1020 -30 0 1 {name=l14 lab=SBN}
C {lab_pin.sym} 980 0 0 0 {name=l15 lab=GN}
C {lab_pin.sym} 1020 0 0 1 {name=l16 lab=VDD}
T {MC1  switch C unit 1 (SBN to IFN, gate GP), as MA1} 1580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MC1 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=l17 lab=IFN}
C {lab_pin.sym} 1520 -30 0 1 {name=l18 lab=SBN}
C {lab_pin.sym} 1480 0 0 0 {name=l19 lab=GP}
C {lab_pin.sym} 1520 0 0 1 {name=l20 lab=VDD}
T {MC2  switch C unit 2 (SBN to IFN, gate GP), as MA1} 80 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MC2 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l21 lab=IFN}
C {lab_pin.sym} 20 270 0 1 {name=l22 lab=SBN}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=GP}
C {lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {MD2  switch D unit 2 (SBN to IFP, gate GN), as MA1} 580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=MD2 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l25 lab=IFP}
C {lab_pin.sym} 520 270 0 1 {name=l26 lab=SBN}
C {lab_pin.sym} 480 300 0 0 {name=l27 lab=GN}
C {lab_pin.sym} 520 300 0 1 {name=l28 lab=VDD}
T {MB2  switch B unit 2 (SBP to IFN, gate GN), as MA1} 1080 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MB2 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l29 lab=IFN}
C {lab_pin.sym} 1020 270 0 1 {name=l30 lab=SBP}
C {lab_pin.sym} 980 300 0 0 {name=l31 lab=GN}
C {lab_pin.sym} 1020 300 0 1 {name=l32 lab=VDD}
T {MA2  switch A unit 2 (SBP to IFP, gate GP), as MA1} 1580 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MA2 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l33 lab=IFP}
C {lab_pin.sym} 1520 270 0 1 {name=l34 lab=SBP}
C {lab_pin.sym} 1480 300 0 0 {name=l35 lab=GP}
C {lab_pin.sym} 1520 300 0 1 {name=l36 lab=VDD}
T {MA3  switch A unit 3 (SBP to IFP, gate GP), as MA1} 80 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MA3 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l37 lab=IFP}
C {lab_pin.sym} 20 570 0 1 {name=l38 lab=SBP}
C {lab_pin.sym} -20 600 0 0 {name=l39 lab=GP}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=VDD}
T {MB3  switch B unit 3 (SBP to IFN, gate GN), as MA1} 580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 600 0 0 {name=MB3 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l41 lab=IFN}
C {lab_pin.sym} 520 570 0 1 {name=l42 lab=SBP}
C {lab_pin.sym} 480 600 0 0 {name=l43 lab=GN}
C {lab_pin.sym} 520 600 0 1 {name=l44 lab=VDD}
T {MD3  switch D unit 3 (SBN to IFP, gate GN), as MA1} 1080 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MD3 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l45 lab=IFP}
C {lab_pin.sym} 1020 570 0 1 {name=l46 lab=SBN}
C {lab_pin.sym} 980 600 0 0 {name=l47 lab=GN}
C {lab_pin.sym} 1020 600 0 1 {name=l48 lab=VDD}
T {MC3  switch C unit 3 (SBN to IFN, gate GP), as MA1} 1580 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MC3 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l49 lab=IFN}
C {lab_pin.sym} 1520 570 0 1 {name=l50 lab=SBN}
C {lab_pin.sym} 1480 600 0 0 {name=l51 lab=GP}
C {lab_pin.sym} 1520 600 0 1 {name=l52 lab=VDD}
T {MC4  switch C unit 4 (SBN to IFN, gate GP), as MA1} 80 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MC4 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l53 lab=IFN}
C {lab_pin.sym} 20 870 0 1 {name=l54 lab=SBN}
C {lab_pin.sym} -20 900 0 0 {name=l55 lab=GP}
C {lab_pin.sym} 20 900 0 1 {name=l56 lab=VDD}
T {MD4  switch D unit 4 (SBN to IFP, gate GN), as MA1} 580 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MD4 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l57 lab=IFP}
C {lab_pin.sym} 520 870 0 1 {name=l58 lab=SBN}
C {lab_pin.sym} 480 900 0 0 {name=l59 lab=GN}
C {lab_pin.sym} 520 900 0 1 {name=l60 lab=VDD}
T {MB4  switch B unit 4 (SBP to IFN, gate GN), as MA1} 1080 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MB4 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l61 lab=IFN}
C {lab_pin.sym} 1020 870 0 1 {name=l62 lab=SBP}
C {lab_pin.sym} 980 900 0 0 {name=l63 lab=GN}
C {lab_pin.sym} 1020 900 0 1 {name=l64 lab=VDD}
T {MA4  switch A unit 4 (SBP to IFP, gate GP), as MA1} 1580 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MA4 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l65 lab=IFP}
C {lab_pin.sym} 1520 870 0 1 {name=l66 lab=SBP}
C {lab_pin.sym} 1480 900 0 0 {name=l67 lab=GP}
C {lab_pin.sym} 1520 900 0 1 {name=l68 lab=VDD}
T {MX2  end dummy, as MX1} 2080 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MX2 l=0.25u w=15u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 2020 870 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2020 900 0 1 {name=l72 lab=VDD}
T {MR1  replica half on GP, the two halves 1:32 of a switch, IVG = 10 uA sets 0.32 mA a switch
its gate sees the LO, so VG follows the LO's mean-current rise} 80 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MR1 l=0.25u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l73 lab=VG}
C {lab_pin.sym} 20 1370 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l75 lab=GP}
C {lab_pin.sym} 20 1400 0 1 {name=l76 lab=VDD}
T {MR2  replica half on GN, as MR1} 580 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1400 0 0 {name=MR2 l=0.25u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1430 0 1 {name=l77 lab=VG}
C {lab_pin.sym} 520 1370 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 480 1400 0 0 {name=l79 lab=GN}
C {lab_pin.sym} 520 1400 0 1 {name=l80 lab=VDD}
T {CCP  Cc = 3.0 pF, 22 ohm at 2.45 GHz
small beside the switch input (about 100 ohm)} 80 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1800 0 0 {name=CCP model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l81 lab=DP}
C {lab_pin.sym} 0 1830 0 1 {name=l82 lab=SBP}
T {CCN  Cc on the N side, as CCP} 580 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 1800 0 0 {name=CCN model=cap_cmim w=45u l=45u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1770 0 1 {name=l83 lab=DN}
C {lab_pin.sym} 500 1830 0 1 {name=l84 lab=SBN}
T {CLP  Clo = 1.5 pF, about 6 times the gate group
so about 85 % of the LO reaches the gates} 80 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2200 0 0 {name=CLP model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2170 0 1 {name=l85 lab=LOP}
C {lab_pin.sym} 0 2230 0 1 {name=l86 lab=GP}
T {CLN  Clo on the LON side, as CLP} 580 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2200 0 0 {name=CLN model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 500 2170 0 1 {name=l87 lab=LON}
C {lab_pin.sym} 500 2230 0 1 {name=l88 lab=GN}
T {RGP  2.0 kohm gate feed, 45 MHz corner with Clo and the gate
far below the LO and far above the CM loop} 80 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 2600 0 0 {name=RGP w=0.5u l=142u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2570 0 1 {name=l89 lab=VG}
C {lab_pin.sym} 0 2630 0 1 {name=l90 lab=GP}
T {RGN  gate feed on the LON side, as RGP} 580 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 500 2600 0 0 {name=RGN w=0.5u l=142u model=rsil body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 2570 0 1 {name=l91 lab=VG}
C {lab_pin.sym} 500 2630 0 1 {name=l92 lab=GN}
T {MPS  power-down short across GP and GN, 40 um / 0.13 um
its few tens of ohm leave each gate only tens of mV of LO} 80 2980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPS l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3030 0 1 {name=l93 lab=GN}
C {lab_pin.sym} 20 2970 0 1 {name=l94 lab=GP}
C {lab_pin.sym} -20 3000 0 0 {name=l95 lab=PDB}
C {lab_pin.sym} 20 3000 0 1 {name=l96 lab=VDD}
